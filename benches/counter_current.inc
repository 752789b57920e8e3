* Supply current of the counter at 1 MHz, an estimate until the flow's power report
* gives it. No transistor bench simulates the counter, so the conversion and charge
* benches add it to the current they measure.
.param counter_current_estimate_ua=1.2
