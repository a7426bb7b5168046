OTA1 loop gain, phase-1 switch state and load
.param phase=1
.control
set cm_settle
.endc
.include loop_settle.spice
.control
set ota = 1
.endc
.include loop_gain.spice
.end
