kurtau core testbench: path capacitances between o1 and vg1 at 500 kHz
* ==============================================================================
* core.sp : MOS and MIM path capacitance of the core, and their ratio
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, common mode and limiter reference
* ------------------------------------------------------------------------------
* Every ring node of the core sits at the common mode, as the amplifiers hold
* it in operation, and the limiter gets its 2 uA reference.
vsup  vdd  0 {vdd}
vcm   vcm  0 {0.556*vdd}
vhi   hi   0 {vdd}
vlo   lo   0 0

* ------------------------------------------------------------------------------
* One core on each path
* ------------------------------------------------------------------------------
* A 1 V ac drive on o1 and an ac ground on vg1, so the current into vg1 gives
* the capacitance that the selected path presents to the first integrator.
xmos vdd 0 vcm vcm hi lo lo lo lo ilm vgm o1m vcm vcm vcm vcm vcm vcm vcm midm1 midm2 kurtau_core
vdm  o1m vcm dc 0 ac 1
vgm  vgm vcm dc 0
ilm  vdd ilm 2u
xmim vdd 0 vcm vcm lo hi lo lo lo ili vgi o1i vcm vcm vcm vcm vcm vcm vcm midi1 midi2 kurtau_core
vdi  o1i vcm dc 0 ac 1
vgi  vgi vcm dc 0
ili  vdd ili 2u

.control
ac lin 1 500k 500k
let c_mos_pf = 1e12 * im(i(vgm)) / (2 * pi * 500e3)
let c_mim_pf = 1e12 * im(i(vgi)) / (2 * pi * 500e3)
let c_ratio = c_mos_pf / c_mim_pf
print c_mos_pf c_mim_pf c_ratio
.endc
.end
