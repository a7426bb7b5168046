Model parameters: loop gain, feedback factor, crossover and sampled noise of both OTAs
.param phase=2
.include loop_circuit.spice

.control
set num_threads=1
let kelvin = 273.15
let boltzmann = 1.380649e-23

* phase 2: operating point
op

* Sampled noise at each OTA output in phase 2, integrated from 1 MHz: below it the fixture's
* 1 Gohm operating-point paths dominate. The input source only names the analysis.
alter vinp_src ac = 1
noise v(o1p,o1n) vinp_src dec 20 1meg 10g
let out_uv = onoise_total*1e6
set noise1_out_uv = $&out_uv
noise v(o2p,o2n) vinp_src dec 20 1meg 10g
let out_uv = onoise_total*1e6
set noise2_out_uv = $&out_uv
alter vinp_src ac = 0

* OTA1, phase 2: voltage then current injection
alterparam acv1p=0.5
alterparam acv1n=-0.5
reset
ac dec 20 100 10g
set ac1 = "$curplot"
alterparam acv1p=0
alterparam acv1n=0
alterparam aci1p=0.5
alterparam aci1n=-0.5
reset
ac dec 20 100 10g
set ac2 = "$curplot"
alterparam aci1p=0
alterparam aci1n=0

* OTA2, phase 2
alterparam acv2p=0.5
alterparam acv2n=-0.5
reset
ac dec 20 100 10g
set ac3 = "$curplot"
alterparam acv2p=0
alterparam acv2n=0
alterparam aci2p=0.5
alterparam aci2n=-0.5
reset
ac dec 20 100 10g
set ac4 = "$curplot"
alterparam aci2p=0
alterparam aci2n=0

* OTA1, phase 1 with int2's sampling load
alterparam phase=1
reset
op

* input source, switch and Cs1 as one RC, seen from vinp's source at 10 MHz
alter vinp_src ac = 1
ac lin 1 10meg 10meg
let zin = -1/vinp_src#branch
let tau_in_ns = 1e9*real(zin)*(-1/(2*pi*10e6*imag(zin)))
set tau_in_ns = $&tau_in_ns
alter vinp_src ac = 0
alterparam acv1p=0.5
alterparam acv1n=-0.5
reset
ac dec 20 100 10g
set ac5 = "$curplot"
alterparam acv1p=0
alterparam acv1n=0
alterparam aci1p=0.5
alterparam aci1n=-0.5
reset
ac dec 20 100 10g
set ac6 = "$curplot"
alterparam aci1p=0
alterparam aci1n=0

* combine each pair: T = (Tv Ti - 1)/(Tv + Ti + 2), open-loop gain from the virtual grounds
let tv1 = -({$ac1}.o1p - {$ac1}.o1n)/({$ac1}.y1p - {$ac1}.y1n)
let dr1 = -({$ac2}.vpr1p#branch - {$ac2}.vpr1n#branch)/2
let ti1 = -dr1/(dr1 + 0.5)
let t1db = db((tv1*ti1 - 1)/(tv1 + ti1 + 2))
let a1db = db({$ac1}.o1p - {$ac1}.o1n) - db({$ac1}.vg1p - {$ac1}.vg1n)
meas ac loop1_db find t1db at=10k

meas ac gain1_db find a1db at=100
meas ac ugf1 when t1db=0 fall=1

let tv2 = -({$ac3}.o2p - {$ac3}.o2n)/({$ac3}.y2p - {$ac3}.y2n)
let dr2 = -({$ac4}.vpr2p#branch - {$ac4}.vpr2n#branch)/2
let ti2 = -dr2/(dr2 + 0.5)
let t2db = db((tv2*ti2 - 1)/(tv2 + ti2 + 2))
let a2db = db({$ac3}.o2p - {$ac3}.o2n) - db({$ac3}.vg2p - {$ac3}.vg2n)
meas ac loop2_db find t2db at=10k

meas ac gain2_db find a2db at=100
meas ac ugf2 when t2db=0 fall=1

let tv1s = -({$ac5}.o1p - {$ac5}.o1n)/({$ac5}.y1p - {$ac5}.y1n)
let dr1s = -({$ac6}.vpr1p#branch - {$ac6}.vpr1n#branch)/2
let ti1s = -dr1s/(dr1s + 0.5)
let t1sdb = db((tv1s*ti1s - 1)/(tv1s + ti1s + 2))
meas ac ugf1_ph1 when t1sdb=0 fall=1

* Gain at 100 Hz. The loop gain is read at 10 kHz, where Cint and not the 1 Gohm paths feeds
* back, and the OTA has not yet rolled off.
let gain1 = 10^(gain1_db/20)
let beta1 = 10^((loop1_db - gain1_db)/20)
let tau1_ph2_ns = 1e9/(2*pi*ugf1)
let gain2 = 10^(gain2_db/20)
let beta2 = 10^((loop2_db - gain2_db)/20)
let tau2_ph2_ns = 1e9/(2*pi*ugf2)
let tau1_ph1_ns = 1e9/(2*pi*ugf1_ph1)

set gain1 = $&gain1
set beta1 = $&beta1
set tau1_ph2_ns = $&tau1_ph2_ns
set tau1_ph1_ns = $&tau1_ph1_ns
set gain2 = $&gain2
set beta2 = $&beta2
set tau2_ph2_ns = $&tau2_ph2_ns
echo "gain1 = $gain1"
echo "beta1 = $beta1"
echo "tau1_ph2_ns = $tau1_ph2_ns"
echo "tau1_ph1_ns = $tau1_ph1_ns"
echo "gain2 = $gain2"
echo "beta2 = $beta2"
echo "tau2_ph2_ns = $tau2_ph2_ns"
echo "tau_in_ns = $tau_in_ns"
echo "noise1_out_uv = $noise1_out_uv"
echo "noise2_out_uv = $noise2_out_uv"
.endc
.end
