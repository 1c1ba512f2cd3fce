.subckt time_amplifier START STOP RANGE OUT_START OUT_STOP VDD VSS

* VERNIER CORE
xcore START STOP RANGE launch
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ VDD VSS vernier_core

* GAIN LINE
xgain launch
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ VDD VSS gain_line

* SELECTOR
xsel tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ launch OUT_START OUT_STOP VDD VSS selector

* WIRE ESTIMATES
xwires launch
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ VSS amplifier_wires
.ends time_amplifier

* The wiring between the blocks, apart from them so that a bench can feed each block alone
.subckt amplifier_wires launch
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9 win_start10 win_start11 win_start12 win_start13 win_start14 win_start15 win_start16
+ win_stop1 win_stop2 win_stop3 win_stop4 win_stop5 win_stop6 win_stop7 win_stop8 win_stop9 win_stop10 win_stop11 win_stop12 win_stop13 win_stop14 win_stop15 win_stop16
+ VSS
* The selector row lies between the core and the gain line, branch k beside stage k, so each
* grant runs about 15 um (0.1 fF/um).
cws1 win_start1 VSS 1.5f
cwp1 win_stop1 VSS 1.5f
cws2 win_start2 VSS 1.5f
cwp2 win_stop2 VSS 1.5f
cws3 win_start3 VSS 1.5f
cwp3 win_stop3 VSS 1.5f
cws4 win_start4 VSS 1.5f
cwp4 win_stop4 VSS 1.5f
cws5 win_start5 VSS 1.5f
cwp5 win_stop5 VSS 1.5f
cws6 win_start6 VSS 1.5f
cwp6 win_stop6 VSS 1.5f
cws7 win_start7 VSS 1.5f
cwp7 win_stop7 VSS 1.5f
cws8 win_start8 VSS 1.5f
cwp8 win_stop8 VSS 1.5f
cws9 win_start9 VSS 1.5f
cwp9 win_stop9 VSS 1.5f
cws10 win_start10 VSS 1.5f
cwp10 win_stop10 VSS 1.5f
cws11 win_start11 VSS 1.5f
cwp11 win_stop11 VSS 1.5f
cws12 win_start12 VSS 1.5f
cwp12 win_stop12 VSS 1.5f
cws13 win_start13 VSS 1.5f
cwp13 win_stop13 VSS 1.5f
cws14 win_start14 VSS 1.5f
cwp14 win_stop14 VSS 1.5f
cws15 win_start15 VSS 1.5f
cwp15 win_stop15 VSS 1.5f
cws16 win_start16 VSS 1.5f
cwp16 win_stop16 VSS 1.5f
* LAUNCH leaves the core at its input end, where ARM enters the selector, and crosses the
* selector row to the fixed delay, about 25 um. ARM itself is wired in the selector.
claunch launch VSS 2.5f
.ends amplifier_wires
