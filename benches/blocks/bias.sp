Bias generator enabled from power-down
.option method=gear reltol=1e-4

* block supply, and a second one for the bench's own cells and test devices
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
VEN enin 0 pwl(0 0 40u 0 40.005u {vdd})
Xen en enin vddt 0 sg13g2_buf_1

Xdut vdd 0 en pbias nbias vcasp vcasn vref bias

* unit copies with their drains following the diode voltages
XTN tnd nbias 0 0 sg13_lv_nmos w=1u l=4u
VTN tnd tnf 0
ETN tnf 0 nbias 0 1
XTP tpd pbias vddt vddt sg13_lv_pmos w=2u l=4u
VTP tpf tpd 0
ETP tpf 0 pbias 0 1

.save v(vdd) v(pbias) v(nbias) v(vcasp) v(vcasn) v(vref) i(vdd) i(vtn) i(vtp)
.tran 0.1u 160u 0 50n

.control
set num_threads=1
run

* powered down, then running
meas tran idd_off avg i(vdd) from=20u to=40u
meas tran idd_on avg i(vdd) from=140u to=160u
meas tran itn avg i(vtn) from=140u to=160u
meas tran itp avg i(vtp) from=140u to=160u
meas tran vref_v avg v(vref) from=140u to=160u
meas tran vcasn_v avg v(vcasn) from=140u to=160u
meas tran vcasp_v avg v(vcasp) from=140u to=160u
meas tran vnbias_v avg v(nbias) from=140u to=160u
meas tran vpbias_v avg v(pbias) from=140u to=160u

let ib_na = -1e9*itn
let ip_na = -1e9*itp
let idd_off_na = -1e9*idd_off
let idd_on_na = -1e9*idd_on
let vcasp_drop_v = v(vdd)[0] - vcasp_v
echo "ib_na = $&ib_na"
echo "ip_na = $&ip_na"
echo "vref_aux_v = $&vref_v"
echo "vcasn_v = $&vcasn_v"
echo "vcasp_drop_v = $&vcasp_drop_v"
echo "nbias_v = $&vnbias_v"
echo "pbias_v = $&vpbias_v"
echo "idd_off_na = $&idd_off_na"
echo "idd_on_na = $&idd_on_na"
.endc
.end
