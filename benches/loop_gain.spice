* loop-gain measurement, Middlebrook's double injection at OTA $ota's outputs
.control
set num_threads=1
op

* differential: voltage, then current injection
alterparam acv{$ota}p=0.5
alterparam acv{$ota}n=-0.5
reset
ac dec 20 10 10g
alterparam acv{$ota}p=0
alterparam acv{$ota}n=0
alterparam aci{$ota}p=0.5
alterparam aci{$ota}n=-0.5
reset
ac dec 20 10 10g

* common mode: voltage, then current injection
alterparam aci{$ota}p=0
alterparam aci{$ota}n=0
alterparam acv{$ota}p=0.5
alterparam acv{$ota}n=0.5
reset
ac dec 20 10 10g
alterparam acv{$ota}p=0
alterparam acv{$ota}n=0
alterparam aci{$ota}p=0.5
alterparam aci{$ota}n=0.5
reset
ac dec 20 10 10g

* combine: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.o{$ota}p - ac1.o{$ota}n)/(ac1.y{$ota}p - ac1.y{$ota}n)
let driven = -(ac2.vpr{$ota}p#branch - ac2.vpr{$ota}n#branch)/2
let ti = -driven/(driven + 0.5)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let agdb = db(ac1.o{$ota}p - ac1.o{$ota}n) - db(ac1.vg{$ota}p - ac1.vg{$ota}n)
let tvc = -(ac3.o{$ota}p + ac3.o{$ota}n)/(ac3.y{$ota}p + ac3.y{$ota}n)
let drivenc = -(ac4.vpr{$ota}p#branch + ac4.vpr{$ota}n#branch)/2
let tic = -drivenc/(drivenc + 0.5)
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)

meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph at=$&ugf
meas ac gain_ol find agdb at=100
meas ac cm_ugf when tcdb=0 fall=1
meas ac cm_phase_ugf find tcph at=$&cm_ugf
let pm_deg = 180 + phase_ugf
let cm_pm_deg = 180 + cm_phase_ugf
let ugf_mhz = ugf*1e-6
let cm_ugf_mhz = cm_ugf*1e-6
let gain_db = gain_ol
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
