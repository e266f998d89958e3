otagain2: OTA2 incremental DC gain across the swing
* ---------------------------------------------------------------------------
* otagain2.sp    OTA2 gain across the integrator swing
* ---------------------------------------------------------------------------
.param vdd=1.8

Vdd     vdd    0  {vdd}
Vsweep  sweep  0  0

.include otagain_back.inc

* 21 points. Each needs true gmin stepping, because the switched-capacitor
* nodes float at DC. In a 101-point sweep at the four corners the least gain
* lay at an end of the swing, and both ends are among the 21 points.
.dc Vsweep 0 1 0.05
.end
