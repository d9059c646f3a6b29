// class-AB terminal law, the functions of dietune/law.py

analog function real softplus;
    input x;
    real x;
    softplus = x > 0 ? x + ln(1 + exp(-x)) : ln(1 + exp(x));
endfunction

// ln^2(1 + exp(x/2))
analog function real ekv;
    input x;
    real x;
    ekv = softplus(x / 2) * softplus(x / 2);
endfunction

analog function real ekv_inverse;
    input level;
    real level, level_root;
    begin
        level_root = sqrt(max(level, 1e-12));
        ekv_inverse = 2 * (level_root + ln(1 - exp(-level_root)));
    end
endfunction

analog function real half_current;
    input v, bias, i_spec, slope_vt;
    real v, bias, i_spec, slope_vt;
    half_current = i_spec * ekv(ekv_inverse(bias / i_spec) + v / slope_vt);
endfunction

// conductance of a node at current with the law's shape and a slope of 1 V
analog function real lag_conductance;
    input current, i_spec;
    real current, i_spec, rest;
    begin
        rest = ekv_inverse(current / i_spec);
        lag_conductance = i_spec * softplus(rest / 2) / (1 + exp(-rest / 2));
    end
endfunction
