Model parameters: loop gain, feedback factor, crossover and sampled noise of both otas
.param phase=2
.include loop_circuit.spice

* Every analysis solves its own operating point, which needs gmin stepping here: go to it at once
.option noopiter

.control
set num_threads=1

* Phase 2: the noise at each OTA output with every device's part, integrated from 1 MHz,
* because below it the fixture's 1 Gohm operating-point paths dominate. The input source only
* names the analysis.
alter vinp_src ac = 1
noise v(o1p,o1n) vinp_src dec 10 1meg 10g 1
echo "noise_parts ota1_ph2"
print all
echo "noise_parts end"
noise v(o2p,o2n) vinp_src dec 10 1meg 10g 1
echo "noise_parts ota2_ph2"
print all
echo "noise_parts end"
alter vinp_src ac = 0

* Probe both loops in one run each, voltage then current injection. The loops share no node in
* either phase: int2 takes y1 only in phase 1, onto a top plate held at vcmi.
alterparam acv1p=0.5
alterparam acv1n=-0.5
alterparam acv2p=0.5
alterparam acv2n=-0.5
reset
ac dec 10 1k 1g
set ac_v2 = "$curplot"
alterparam acv1p=0
alterparam acv1n=0
alterparam acv2p=0
alterparam acv2n=0
alterparam aci1p=0.5
alterparam aci1n=-0.5
alterparam aci2p=0.5
alterparam aci2n=-0.5
reset
ac dec 10 1k 1g
set ac_i2 = "$curplot"
alterparam aci1p=0
alterparam aci1n=0
alterparam aci2p=0
alterparam aci2n=0

* phase 1: input source, switch and Cs1 as one RC, seen from vinp's source at 10 MHz
alterparam phase=1
reset
alter vinp_src ac = 1
ac lin 1 10meg 10meg
let zin = -1/vinp_src#branch
let tau_in_ns = 1e9*real(zin)*(-1/(2*pi*10e6*imag(zin)))
set tau_in_ns = $&tau_in_ns
alter vinp_src ac = 0

* phase-1 loops, with only Cint and the parasitics at each virtual ground
alterparam acv1p=0.5
alterparam acv1n=-0.5
alterparam acv2p=0.5
alterparam acv2n=-0.5
reset
ac dec 10 1k 1g
set ac_v1 = "$curplot"
alterparam acv1p=0
alterparam acv1n=0
alterparam acv2p=0
alterparam acv2n=0
alterparam aci1p=0.5
alterparam aci1n=-0.5
alterparam aci2p=0.5
alterparam aci2n=-0.5
reset
ac dec 10 1k 1g
set ac_i1 = "$curplot"

* Combine each pair: T = (Tv Ti - 1)/(Tv + Ti + 2), and the open-loop gain from the virtual
* ground. The gain is read at 1 kHz and the loop gain at 10 kHz, where Cint and not the 1 Gohm
* paths feeds back and the OTA has not yet rolled off.
let tv1 = -({$ac_v2}.o1p - {$ac_v2}.o1n)/({$ac_v2}.y1p - {$ac_v2}.y1n)
let dr1 = -({$ac_i2}.vpr1p#branch - {$ac_i2}.vpr1n#branch)/2
let ti1 = -dr1/(dr1 + 0.5)
let t1db = db((tv1*ti1 - 1)/(tv1 + ti1 + 2))
let a1db = db({$ac_v2}.o1p - {$ac_v2}.o1n) - db({$ac_v2}.vg1p - {$ac_v2}.vg1n)
let tv2 = -({$ac_v2}.o2p - {$ac_v2}.o2n)/({$ac_v2}.y2p - {$ac_v2}.y2n)
let dr2 = -({$ac_i2}.vpr2p#branch - {$ac_i2}.vpr2n#branch)/2
let ti2 = -dr2/(dr2 + 0.5)
let t2db = db((tv2*ti2 - 1)/(tv2 + ti2 + 2))
let a2db = db({$ac_v2}.o2p - {$ac_v2}.o2n) - db({$ac_v2}.vg2p - {$ac_v2}.vg2n)
meas ac gain1_db find a1db at=1k
meas ac loop1_db find t1db at=10k
meas ac ugf1 when t1db=0 fall=1
meas ac gain2_db find a2db at=1k
meas ac loop2_db find t2db at=10k
meas ac ugf2 when t2db=0 fall=1

let tv1s = -({$ac_v1}.o1p - {$ac_v1}.o1n)/({$ac_v1}.y1p - {$ac_v1}.y1n)
let dr1s = -({$ac_i1}.vpr1p#branch - {$ac_i1}.vpr1n#branch)/2
let ti1s = -dr1s/(dr1s + 0.5)
let t1sdb = db((tv1s*ti1s - 1)/(tv1s + ti1s + 2))
let a1sdb = db({$ac_v1}.o1p - {$ac_v1}.o1n) - db({$ac_v1}.vg1p - {$ac_v1}.vg1n)
let tv2s = -({$ac_v1}.o2p - {$ac_v1}.o2n)/({$ac_v1}.y2p - {$ac_v1}.y2n)
let dr2s = -({$ac_i1}.vpr2p#branch - {$ac_i1}.vpr2n#branch)/2
let ti2s = -dr2s/(dr2s + 0.5)
let t2sdb = db((tv2s*ti2s - 1)/(tv2s + ti2s + 2))
let a2sdb = db({$ac_v1}.o2p - {$ac_v1}.o2n) - db({$ac_v1}.vg2p - {$ac_v1}.vg2n)
meas ac gain1s_db find a1sdb at=1k
meas ac loop1s_db find t1sdb at=10k
meas ac ugf1_ph1 when t1sdb=0 fall=1
meas ac gain2s_db find a2sdb at=1k
meas ac loop2s_db find t2sdb at=10k

* loop gain over open-loop gain: beta in phase 2, and Cint/(Cint + Cp) in phase 1
let gain1 = 10^(gain1_db/20)
let beta1 = 10^((loop1_db - gain1_db)/20)
let hold1 = 10^((loop1s_db - gain1s_db)/20)
let tau1_ph2_ns = 1e9/(2*pi*ugf1)
let tau1_ph1_ns = 1e9/(2*pi*ugf1_ph1)
let gain2 = 10^(gain2_db/20)
let beta2 = 10^((loop2_db - gain2_db)/20)
let hold2 = 10^((loop2s_db - gain2s_db)/20)
let tau2_ph2_ns = 1e9/(2*pi*ugf2)
echo "gain1 = $&gain1"
echo "beta1 = $&beta1"
echo "hold1 = $&hold1"
echo "tau1_ph2_ns = $&tau1_ph2_ns"
echo "tau1_ph1_ns = $&tau1_ph1_ns"
echo "gain2 = $&gain2"
echo "beta2 = $&beta2"
echo "hold2 = $&hold2"
echo "tau2_ph2_ns = $&tau2_ph2_ns"
echo "tau_in_ns = $tau_in_ns"
.endc
.end
