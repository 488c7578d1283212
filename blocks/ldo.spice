* ldo: PMOS-pass regulator with a beta-multiplier reference (see pinclock: architecture, section Supplies, reference and bias)
* ports: vdd vss vout vbn en pgood
* vout = vout_v (1.40 V) from vdd; vbn = gate of the unit mirror device (nfet_01v8 w=2 l=1) at 20 uA;
* en = 1 (0/vdd) turns the pass on; pgood = 1 once vout is above about 95% of vout_v; pgood swings
* 0/vout (1.40 V high, read as 1 by a vdd-domain input).
* The reference and vbn run whenever vdd is up; en gates only the output. Fast start: while vout is
* below the pgood threshold (pgb high), a replica of the vbn branch charges the reference filter and a
* capacitor under the divider makes it flat, so vout settles within 1% about 0.4-0.9 us after vdd
* passes 1.6 V with en raised 0.1 us later (benches/unit/ldo_start.sp).
* Loop: error amplifier with a lag network (DC gain, flat mid band), native follower driving the pass
* gate, 2.8 nF on the output as the dominant pole; cff makes the divider flat at high frequency.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "Regulator notes: ldo", section Wire loads.
.subckt ldo vdd vss vout vbn en pgood vout_v=1.40

* --- reference core: beta multiplier; xmn1 is the vbn unit device itself ---
* unit device: 20 uA at tt (K = 8, RB = 8.35 kohm: dVgs = 0.164 V across RB)
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 8 units: dVgs = Vov1*(1 - 1/sqrt(8)) = 0.65*Vov1
xmn2 pg vbn sr vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RB: 230.7 ohm/um * (35 + 0.25) um + 221 ohm head = 8.35 kohm
xrb sr vss vss sky130_fd_pr__res_high_po w=1.41 l=35
* mirror: lvt keeps pg >= 0.85 V at ss_cold (|Vth| <= 0.67 V); l=4 for output resistance (line)
xmpa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: su is high while vbn is low and pulls pg down, so the mirror feeds vbn once vdd passes
* 1.2..1.4 V at ss_cold (one PMOS and one NMOS threshold); running, the sensor holds su at 0.05 V
* against the pull-up and xmsu is off (below 1e-21 A at every corner)
xmsu pg su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sensor on vbn, a quarter unit: su falls once the core carries 4..8 uA
xmss su vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-up: l = 8, 1.0..2.0 uA over the corners
xmsp su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- fast start: a replica of the vbn branch (2 units, 26..40 uA) charges the filter capacitor ---
* its mirror device and diode have the unit's geometry, so vrep = vbn and the switch leaves vref where
* the filter holds it: 9.8 pF * 0.85 V / 26 uA = 0.32 us at ss_cold
xmpr vrep pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=22 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: native, gate pgb: on (Vgs 0.8 V) while vout is below the pgood threshold and en = 0;
* off in regulation (pgb 0.1 V, Vgs -0.75 V), so the filter alone sets vref and its noise (R8)
xmsw vrep pgb vref vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- reference filter: 1.0 Mohm * 9.8 pF = 16 kHz, a decade below the 0.3 MHz noise band ---
xrf vbn vref vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* --- error amplifier: twelve-unit tail (212 uA at tt), NMOS pair with a mirror load ---
* fb side 11 times wider: in weak inversion fb settles n*kT/q*ln(11) = 0.11 V below vref, a
* PTAT step that cancels the +0.26 mV/K of vbn (unit device above its zero-TC current)
* 106 uA a side: the pair's thermal noise 5 nV/rtHz at vout (1 MHz, tt)
xmea da fb tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=77 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmeb ea vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror: w/l = 8, so that da follows vdd with the 77 drains of xmea on it (the feed-forward below
* leans on it) and leaves xmeb in saturation at ss_hot
xmed da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmeo ea da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail: twelve units on vref, whose filter keeps the unit device's flicker out of the pair
xmet tail vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lag network to vdd: Rz = 3.55 kohm against the pair's 2.25 mS, zero at 1/(2 pi Rz Cz) =
* 1/(2 pi 3.55 kohm 39.8 pF) = 1.1 MHz; tied to vdd so that ea follows the supply; a larger Cz
* slows the start (Cz is slewed by the tail from vdd)
xrz ea zc vss sky130_fd_pr__res_high_po w=0.35 l=2.6
xcz zc vdd sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* --- gate buffer: native follower (Vgs = -0.2..+0.1 V), so ea stays inside 0.45..1.6 V while gp
* spans 0.5 V (ss_cold, 10 mA) to 1.6 V (no load); 40 um so that gp reaches vdd - 0.1 V at no load
xmf vdd ea gp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 60 uA (3 units): gm = 1.25 mS against 0.95 pF of pass gate plus wiring, pole above 100 MHz;
* on vref, so that the unit device's flicker does not reach the pass gate
xmfs gp vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- pass and output capacitor ---
* W = 1000 um: 10 mA at ss_cold, vdd = 1.695 V with gp = 0.53 V; Vds = 0.30 V > Vdsat = 0.20 V
xmp vout gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=200 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MOS capacitor: 7.7 fF/um2 * 238000 um2 = 1.84 nF at 1.4 V, the dominant pole
xco vss vout vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=1190 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two MIM layers stacked over the MOS capacitor, 480 pF each on its 238000 um2 (no area of their own):
* 2.8 nF in all, 20-50 MHz rejection at 10 mA -31 -> -36 dB (ss_cold), margin 58 -> 69 deg
xcom1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=264
xcom2 vout vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=264

* --- divider: vout - r1 - tap - r2 - fb - r3 - vss, 19 uA; each resistor is 230.7 ohm per um of
* (l + 1.205 um), the 1.205 um being the ends; fb = 0.7622 V at vout = 1.40 V; r1 follows vout_v
xr1 vout tap vss sky130_fd_pr__res_high_po w=1.41 l={173.205*(vout_v/0.7622-1)-10.212}
* r2 = 5.20% of r3: tap sits 5.20% above fb, which sets the pgood threshold near 95% of vout
xr2 tap fb vss sky130_fd_pr__res_high_po w=1.41 l=7.802
* r3: 230.7 ohm/um * 173.2 um = 40 kohm
xr3 fb vss vss sky130_fd_pr__res_high_po w=1.41 l=172
* start compensation: while pgb is high, cb = 24.3 pF from fb to vss makes the divider flat at its dc
* ratio, cff/(cff + cb + the rest of fb) = 0.54, so vout rises straight to 1.40 V; without it fb follows
* vout through cff and vout creeps the last 40% with r1 * cff. Disconnected in regulation
* (its bottom plate floats on the switch), so the loop and the rejection below are unchanged
xcb fb cbn sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xscb cbn pgb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cff = 32.8 pF: fb is capacitive above 0.25 MHz, so the amplifier's noise gain is 1 at 1 MHz and the
* divider's thermal noise reaches vout as 4 nV/rtHz there (15 with 8.2 pF)
xcff vout fb sky130_fd_pr__cap_mim_m3_1 w=128 l=128
* supply feed-forward: ck and c2 in series, 1.03 pF from vdd against the 36 pF at fb, put 2.9% of the
* ripple on fb; the loop then cancels what the pass lets through (its gds and the follower's 6-8% loss
* of gain, 6.5-13.6 mS at the oscillator's load); ck = c2 swept over w = 31..34 um
xck vdd ckm sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* high-pass: 45.7 kohm * (ck + c2) = 0.19 us, near the lag network's Rz * Cz, so that the feed-forward
* follows the amplifier's gain, which rises below its zero (l = 35..60 um swept)
xrm ckm vss vss sky130_fd_pr__res_high_po w=0.35 l=45
xc2 ckm ckn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* roll-off: 2.95 kohm turns the feed-forward 45 deg near 50 MHz, where the loop gain is gone and the
* whole feed-forward over-corrects
xrck ckn fb vss sky130_fd_pr__res_high_po w=0.35 l=2

* --- power good: tap against the Vgs of xmcn (w=2 l=3 at 3.6 uA, 0.55 of xmn1's current per square,
* 0.11 V below vbn), which stays within 1% of fb's level over the corners, so pgood trips 4.1 to 5.7%
* below vout ---
xmcn pgb tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/11 of the core current, 3.6 uA
xmcp pgb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage from vout (own well): pgood cannot rise while vout is low, even before the core
* has started (pgb undefined); its high level is vout
xmin pgood pgb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip pgood pgb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- enable and discharge ---
* en = 0: ea to vdd, the follower lifts gp to within 0.12 V of vdd, pass off (3 uA of leakage at ss_hot);
* w = 20 um holds ea near vdd against the tail, which the amplifier sinks from ea with vout low
xmen ea en vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pgb = 1 (vout below the pgood threshold): 0.1 mA pulls vout to 0 once en = 0, against the pass
* leakage (3 uA at ss_hot); its 0.62 pF gate is the comparator's load: pgb moves at 3.6 uA / 0.62 pF
* = 6 V/us, so pgood ignores the 0.1 us droop of a 9 mA load step and rises once vout has settled
xmdn vout pgb vss vss sky130_fd_pr__nfet_01v8 w=9 l=9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); vout is a supply, carried by its 2.8 nF ----
* gp: the pass gate's bus along its 200 devices: 150 um, 207 contacts
cw_gp gp vss 25.4f
* ea: amplifier output to the follower, enable switch and lag network: 20 um, 14 contacts
cw_ea ea vss 2.7f
* da: amplifier mirror, along the 77 devices of xmea: 80 um, 80 contacts
cw_da da vss 12.0f
* tail: amplifier tail, along the pair: 80 um, 96 contacts
cw_tail tail vss 12.8f
* pg: beta multiplier's PMOS gate bus: 20 um, 66 contacts
cw_pg pg vss 5.3f
* sr: RB: 5 um, 9 contacts
cw_sr sr vss 0.9f
* su: start-up: 5 um, 3 contacts
cw_su su vss 0.7f
* vrep: fast start's replica: 10 um, 27 contacts
cw_vrep vrep vss 2.4f
* vref: reference filter to the amplifier, its tail and the follower's sink: 40 um, 25 contacts
cw_vref vref vss 5.3f
* fb: divider tap, feed-forward and fast-start capacitors, along the 77 devices of xmea: 80 um, 82 contacts
cw_fb fb vss 12.1f
* tap: pgood comparator's tap: 10 um, 3 contacts
cw_tap tap vss 1.1f
* zc: lag network: 10 um, 2 contacts
cw_zc zc vss 1.1f
* cbn: fast-start capacitor's switch: 5 um, 2 contacts
cw_cbn cbn vss 0.6f
* ckm: feed-forward's high-pass: 10 um, 3 contacts
cw_ckm ckm vss 1.2f
* ckn: feed-forward to its roll-off resistor: 5 um, 2 contacts
cw_ckn ckn vss 0.6f
* pgb: pgood comparator to its inverter and the discharge switch: 20 um, 8 contacts
cw_pgb pgb vss 2.4f
* vbn: bias to the client cells' mirrors: 200 um, 24 contacts
cw_vbn vbn vss 21.2f
* pgood: to the logic's input: 150 um, 3 contacts
cw_pgood pgood vss 15.2f
.ends ldo
