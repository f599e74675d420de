* PRBS7 light pattern as a subcircuit, so a deck can start it more than once.
* Its output takes 20 uA out of a 1 Ohm load for a lit bit, which reads -20 uV.
.subckt light_pattern pd prbs_start=0
.include $ROOT/benches/prbs7_light.inc
.ends
