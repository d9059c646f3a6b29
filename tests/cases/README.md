# Test cases

| file | content |
|---|---|
| garbled_ac.txt | written by make_cases.py: an ngspice wrdata sweep of the five ideal outputs, with one value replaced by nan and one row cut short; every reader must refuse it |
