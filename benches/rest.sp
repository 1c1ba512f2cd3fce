time amplifier at rest, operating points at both ranges for the rest node sets

* The vernier core is the drawn one, from the sign-off netlist
.include ../spice/gain_line.spice
.include ../spice/selector.spice
.include ../spice/time_amplifier.spice

.csparam supply={vdd}

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
cpins vdd vss 20p
rground vss 0 2

* INPUTS AND RANGE AT REST
vrange range_src vss 0
rrange range_src range 500
vstart start_src vss 0
vstop stop_src vss 0
rstart start_src start 500
rstop stop_src stop 500

* AMPLIFIER
xamp start stop range out_start out_stop vdd vss time_amplifier
cout_start out_start 0 30f
cout_stop out_stop 0 30f

.control
set filetype=ascii
op
write rest_range0.raw all
alter @vrange[dc] = $&supply
op
write rest_range1.raw all
.endc

.end
