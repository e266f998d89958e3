switches: on-resistance of every signal switch over its range
* ---------------------------------------------------------------------------
* switches.sp    signal switch on-resistance sweep
* ---------------------------------------------------------------------------
.param vdd=1.8

Vdd     vdd    0  {vdd}
Vsweep  sweep  0  0

* front end and back end switch groups
.include switches_front.inc
.include switches_back.inc

* 21 points a range. Each point needs gmin stepping, because the capacitor
* nodes of the copies float at DC. In a 101-point sweep at the four corners
* every group's largest on-resistance lay at an end of its range or one
* point from it, and both ends are among the 21 points.
.dc Vsweep 0 1 0.05

.meas dc ron_max_ohm param='max(ron_front_ohm, ron_back_ohm)'
.end
