.subckt vernier_stage START_IN STOP_IN START_OUT STOP_OUT EN ENB WIN_START WIN_STOP VDD VSS

* START LINE
xstart START_IN start_mid START_OUT VDD VSS line_buffer
xstart_a start_mid START_OUT VDD VSS VDD VSS unit_load
xstart_b start_mid START_OUT EN ENB VDD VSS unit_load

* STOP LINE
* Both sets are present and held off, so the lines differ only by the switched-in capacitance.
xstop STOP_IN stop_mid STOP_OUT VDD VSS line_buffer
xstop_a stop_mid STOP_OUT VSS VDD VDD VSS unit_load
xstop_b stop_mid STOP_OUT VSS VDD VDD VSS unit_load

* ARBITER
* The tap inverters inside the mutex keep the latch's Miller charge off the lines.
xmutex START_OUT STOP_OUT WIN_START WIN_STOP VDD VSS mutex

* WIRE ESTIMATES
* Extracted wiring of stage 5 of the drawn core (make core_caps, capacitance only). Every bench
* of the time amplifier simulates the extracted core itself, so these serve the block benches only.
cw_start_mid start_mid VSS 2.39f
cw_start_out START_OUT VSS 4.32f
cw_stop_mid stop_mid VSS 2.39f
cw_stop_out STOP_OUT VSS 4.32f

.ends vernier_stage
