* bench fixture: supplies, references and bias current as on the board

* supplies, 1 ohm each
vsupply supply 0 {vdd}
rvdda supply vdda 1
rvddd supply vddd 1
vvssa vssa 0 0
vvssd vssd 0 0

* references: 20 ohm and 1 nF off chip
vrefp_src refp_src 0 1.35
rrefp refp_src vrefp 20
crefp vrefp 0 1n
vrefn_src refn_src 0 0.45
rrefn refn_src vrefn 20
crefn vrefn 0 1n
vcm_src cm_src 0 0.9
rcm cm_src vcm 20
ccm vcm 0 1n
.param vcmi_level=0.7
vcmi_src cmi_src 0 {vcmi_level}
rcmi cmi_src vcmi 20
ccmi vcmi 0 1n

* bias current, 20 uA into the ibias diode
iibias supply ibias 20u
ribias supply ibias 10meg
