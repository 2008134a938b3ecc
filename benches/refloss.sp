refloss bench, line, divider, detector and pump with the reference stuck high, stuck low and returning at 8 phases, lock and 1.5 % slow cases, first captures 0.3 % slow at n = 31 and n = 28

.csparam fast_cases = 0
.include benches/refloss_body.spice
.end
