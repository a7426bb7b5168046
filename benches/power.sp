caudsm supply power, running at 16 MHz with +0.45 V differential input
.param vin_diff=0.45 tclk0=0 ten=10n st_level=0
.include top_fixture.spice

.tran 1n 3.01u
.options klu

.control
set num_threads=1
save v(supply) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vcmi_src) i(vinp_src) i(vinn_src)
run

* average over whole clock periods 16 to 48, after the common-mode reset
meas tran isup avg i(vsupply) from=1u to=3u
let supply_mw = -isup*v(supply)[0]*1e3
let supply_ua = -isup*1e6
meas tran irp avg i(vrefp_src) from=1u to=3u
meas tran irn avg i(vrefn_src) from=1u to=3u
let refs_uw = abs(irp*1.35 + irn*0.45)*1e6
echo "supply_mw = $&supply_mw"
echo "supply_ua = $&supply_ua"
echo "refs_uw = $&refs_uw"

* pin currents for the datasheet, averages into the chip (the sources' currents reversed)
meas tran icm avg i(vcm_src) from=1u to=3u
meas tran icmi avg i(vcmi_src) from=1u to=3u
meas tran iinp avg i(vinp_src) from=1u to=3u
meas tran iinn avg i(vinn_src) from=1u to=3u
let vrefp_ua = -irp*1e6
let vrefn_ua = -irn*1e6
let vcm_ua = -icm*1e6
let vcmi_ua = -icmi*1e6
let vinp_ua = -iinp*1e6
let vinn_ua = -iinn*1e6
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "vcm_ua = $&vcm_ua"
echo "vcmi_ua = $&vcmi_ua"
echo "vinp_ua = $&vinp_ua"
echo "vinn_ua = $&vinn_ua"
.endc
.end
