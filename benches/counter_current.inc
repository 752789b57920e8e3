* Supply current of the counter at 1 MHz from the flow bench's power report (OpenSTA on
* the routed counter with its parasitics, tt_025C_1v80 Liberty, BS at 0.5 transitions a
* cycle). No transistor bench simulates the counter, so the conversion and charge benches
* add it to the current they measure.
.param counter_current_estimate_ua=2.54
