# THD record

Low-pass THD against the input amplitude and frequency at the trimmed f0 code and the nominal Q code. The record is taken on the model where the model's THD at the thd bench's point (10 uA peak at 200 kHz) lies within a factor of 2 of the transistors', and on the transistor netlist otherwise; the table names which. Written by `make thd_record` from the run `signoff sim benches/model_records.toml thd_record --corner tt,ss_cold,ss_hot,ff_cold --samples 0`.

| corner | trimmed code | THD, model (%) | THD, transistors (%) | record taken on |
|---|---|---|---|---|
| tt | 88 | 0.554 | 0.373 | model |
| ss_cold | 99 | 0.461 | 0.319 | model |
| ss_hot | 122 | 0.337 | 0.237 | model |
| ff_cold | 66 | 0.861 | 0.522 | model |

### tt

| frequency | 1 uA | 2 uA | 5 uA | 10 uA | 20 uA |
|---|---|---|---|---|---|
| 50 kHz | 0.008% | 0.016% | 0.046% | 0.128% | 0.401% |
| 100 kHz | 0.009% | 0.019% | 0.068% | 0.231% | 0.787% |
| 200 kHz | 0.017% | 0.038% | 0.152% | 0.554% | 1.879% |
| 300 kHz | 0.034% | 0.075% | 0.281% | 0.971% | 2.984% |
| 500 kHz | 0.087% | 0.178% | 0.507% | 1.341% | 3.185% |

### ss_cold

| frequency | 1 uA | 2 uA | 5 uA | 10 uA | 20 uA |
|---|---|---|---|---|---|
| 50 kHz | 0.008% | 0.016% | 0.044% | 0.115% | 0.373% |
| 100 kHz | 0.010% | 0.021% | 0.066% | 0.200% | 0.717% |
| 200 kHz | 0.018% | 0.039% | 0.136% | 0.461% | 1.696% |
| 300 kHz | 0.031% | 0.066% | 0.233% | 0.785% | 2.705% |
| 500 kHz | 0.059% | 0.121% | 0.357% | 1.013% | 2.890% |

### ss_hot

| frequency | 1 uA | 2 uA | 5 uA | 10 uA | 20 uA |
|---|---|---|---|---|---|
| 50 kHz | 0.005% | 0.011% | 0.030% | 0.077% | 0.258% |
| 100 kHz | 0.008% | 0.017% | 0.050% | 0.143% | 0.523% |
| 200 kHz | 0.017% | 0.035% | 0.109% | 0.337% | 1.268% |
| 300 kHz | 0.030% | 0.062% | 0.193% | 0.586% | 2.099% |
| 500 kHz | 0.061% | 0.124% | 0.337% | 0.843% | 2.473% |

### ff_cold

| frequency | 1 uA | 2 uA | 5 uA | 10 uA | 20 uA |
|---|---|---|---|---|---|
| 50 kHz | 0.009% | 0.019% | 0.060% | 0.186% | 0.431% |
| 100 kHz | 0.010% | 0.023% | 0.097% | 0.352% | 0.826% |
| 200 kHz | 0.021% | 0.051% | 0.232% | 0.861% | 1.909% |
| 300 kHz | 0.049% | 0.110% | 0.439% | 1.503% | 2.794% |
| 500 kHz | 0.135% | 0.276% | 0.793% | 2.023% | 3.117% |
