refloss bench, line, divider, detector and pump with the reference stuck high, stuck low and returning at 8 phases, cases 3 % fast at n = 31 and n = 28, first captures 3.1 % fast at both

.csparam fast_cases = 1
.include benches/refloss_body.spice
.end
