* unit bench: the filter's hold (pinclock: architecture, section Changes after the first cut; design review F11)
* The filter alone, its pump output open (the detector holds the pump off while hold = 1), en_osc
* high. C1, in and vtune start at 0 V, where the idle pull-down leaves them at every start; hold and
* pgood_osc rise at 10 ns (the buffer starts with pgood_osc), hold stays high for 3 us and falls at
* 3.01 us; the run goes on 1 us with hold low.
* Figures:
*   vmid_v                 the ladder's vmid before hold rises
*   vmid_kick_mv           its largest drop in the 50 ns after hold rises (the buffer's turn-on)
*   vmid_sag_mv            its largest drop after that, while C1 charges
*   c1_settle_us           from hold rising until C1 (c1top) is within 10 mV of its final value
*   first_count_mv         vtune's mean less its held value over the band search's first window,
*                          33 to 97 reference cycles after pgood_osc rises (the logic's notes,
*                          section The sequence: synchroniser, oscillator on, band settle, 64 cycles)
*   vtune_held_v           vtune at the end of the hold; vtune_offset_mv = vtune - vmid there
*   vtune_release_mv       vtune's move from the end of the hold to 100 ns after hold falls
*   vtune_drift_mv_us      vtune's drift over the last 0.5 us (hold low, pump open): leakage
*   hold_power_uw          from hold and vdd while held, less the ladder's (the buffer's cost)
*   off_power_uw           from hold while hold is low (the buffer is off)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/lpf.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vhold hold 0 pwl(0 0 10n 0 10.1n {vdd} 3.01u {vdd} 3.0101u 0)
Vpg pgood_osc 0 pwl(0 0 10n 0 10.1n 1.40)
xlpf in vtune 0 vdd hold vmid vlo vhi vdd pgood_osc lpf
.ic v(in)=0 v(vtune)=0 v(xlpf.c1top)=0
.option method=trap
.control
set num_threads=1
tran 1n 4.01u 0 1n
meas tran vmid_v find v(vmid) at=9n
meas tran vmid_k min v(vmid) from=10n to=60n
meas tran vmid_min min v(vmid) from=60n to=3u
let vmid_kick_mv = (vmid_v - vmid_k)*1e3
let vmid_sag_mv = (vmid_v - vmid_min)*1e3
meas tran c1_end find v(xlpf.c1top) at=3u
let lvl = c1_end - 0.01
meas tran t_c1 when v(xlpf.c1top)=$&lvl rise=1
let c1_settle_us = (t_c1 - 10n)*1e6
meas tran vtune_held_v find v(vtune) at=3u
meas tran vt_first avg v(vtune) from=340n to=980n
let first_count_mv = (vt_first - vtune_held_v)*1e3
meas tran vmid_end find v(vmid) at=3u
let vtune_offset_mv = (vtune_held_v - vmid_end)*1e3
meas tran vt_after find v(vtune) at=3.11u
let vtune_release_mv = (vt_after - vtune_held_v)*1e3
meas tran vt_a find v(vtune) at=3.51u
meas tran vt_b find v(vtune) at=4.01u
let vtune_drift_mv_us = (vt_b - vt_a)*1e3/0.5
let pheld = -i(vhold)*v(hold) - i(vdd)*v(vdd)
let pladder = -i(vdd)*v(vdd)
let poff = -i(vhold)*v(hold)
meas tran p_held avg pheld from=2.5u to=3u
meas tran p_ladder avg pladder from=3.5u to=4u
meas tran p_off avg poff from=3.5u to=4u
let hold_power_uw = (p_held - p_ladder)*1e6
let off_power_uw = p_off*1e6
echo "vmid_v = $&vmid_v"
echo "vmid_kick_mv = $&vmid_kick_mv"
echo "vmid_sag_mv = $&vmid_sag_mv"
echo "c1_settle_us = $&c1_settle_us"
echo "first_count_mv = $&first_count_mv"
echo "vtune_held_v = $&vtune_held_v"
echo "vtune_offset_mv = $&vtune_offset_mv"
echo "vtune_release_mv = $&vtune_release_mv"
echo "vtune_drift_mv_us = $&vtune_drift_mv_us"
echo "hold_power_uw = $&hold_power_uw"
echo "off_power_uw = $&off_power_uw"
.endc
.end
