refloss bench, line, divider, detector and pump with the reference stuck high, stuck low and returning at 8 phases, lock and 1.5 % slow cases

.csparam fast_cases = 0
.include benches/refloss_body.spice
.end
