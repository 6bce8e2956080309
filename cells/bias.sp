* ---------------------------------------------------------------------------
* bias.sp                 wide-swing cascode bias, 20 uA reference
* ---------------------------------------------------------------------------
* The references of vbt, vbp and vbn sense their lines at the pins vbts, vbps
* and vbns, and each line's shunt drives it from vbtf, vbpf and vbnf. The top
* ties every pair, so that a bench can break each reference loop and each
* follower loop on its own.
.subckt bias vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi vbts vbps vbns vbtf vbpf vbnf

* reference input
xn0   iref  iref  dn0   vss   sg13_hv_nmos  w=9.6u l=2u   ng=2   ; 20 uA, 2/5 of a 50 uA copy
xrn0  dn0   vss   vss   rppd  w=2u   l=76.8u                      ; 10 kohm, 0.2 V

* NMOS copies of the reference, degenerated like it
xnc1  rp    iref  dc1   vss   sg13_hv_nmos  w=49.2u l=2u  ng=8   ; 102 uA into the vbp reference, 2.5% over the unit ratio to centre the output common mode
xrc1  dc1   vss   vss   rppd  w=10u  l=76.8u
xnc2  vbi   iref  dc2   vss   sg13_hv_nmos  w=24u  l=2u   ng=4   ; 50 uA into the vbi reference
xrc2  dc2   vss   vss   rppd  w=5u   l=76.8u
xnc3  pcr   iref  dc3   vss   sg13_hv_nmos  w=24u  l=2u   ng=4   ; 50 uA, the pcr diode and its replica
xrc3  dc3   vss   vss   rppd  w=5u   l=76.8u
xnc5  vbq   iref  dc5   vss   sg13_hv_nmos  w=12u  l=2u   ng=2   ; 25 uA into the quiet reference
xrc5  dc5   vss   vss   rppd  w=2.5u l=76.8u
xnc6  vbpc  iref  dc6   vss   sg13_hv_nmos  w=24u  l=2u   ng=4   ; 50 uA follower pull-down
xrc6  dc6   vss   vss   rppd  w=5u   l=76.8u
xnc7  gnc   iref  dc7   vss   sg13_hv_nmos  w=12u  l=2u   ng=2   ; 25 uA through the vbnc replica
xrc7  dc7   vss   vss   rppd  w=2.5u l=76.8u
xnc8  pm    iref  dc8   vss   sg13_hv_nmos  w=12u  l=2u   ng=2   ; 25 uA into the level-shift mirror
xrc8  dc8   vss   vss   rppd  w=2.5u l=76.8u

* vbp reference, PMOS source unit with its cascode
xpr   pr    vbps  dpr   vdd   sg13_hv_pmos  w=30u  l=0.5u ng=2   ; two units of the core source, 100 uA
xrpr  vdd   dpr   vss   rppd  w=4u   l=23u                        ; 1.5 kohm, 0.15 V
xprc  rp    pcr   pr    vdd   sg13_hv_pmos  w=56u  l=1u   ng=4   ; core cascode density, 1.75 uA/um

* vbp drive, a PMOS flipped voltage follower inside the reference loop
* The release from VDD pulls 214 fC out of vbp in 2 ns as the sources leave
* triode, and the reference senses the kicked line. rp is made slow, so that
* the reference node stores little of the line's error during the kick, and
* the follower loop returns the charge. Its gain is set by xpfl, so that px keeps
* the second pole above the local crossover.
xcrp  vdd   rp    cap_cmim  w=120u l=120u                         ; 21 pF, reference loop crossover 1.4 to 2.2 MHz
xpfl  px    vss   vss   rppd  w=1u   l=140u                        ; 36 kohm, 45 uA at tt
xpf   px    rp    vbp   vbp   sg13_hv_pmos  w=40u  l=0.5u ng=4   ; follower, body to source for headroom at ss_cold
xpsh  vbpf  px    vdd   vdd   sg13_hv_pmos  w=3u   l=1u   ng=1   ; shunt, strong upward, leaves xpf 0.3 to 0.6 V of Vsd

* Quiet line for the bias copies. The core's kicks on vbp must not reach the
* vbn reference, the vbnc diode or the vbt replica through their PMOS copies.
xpq   pq    vbq   dpq   vdd   sg13_hv_pmos  w=15u  l=2u   ng=1   ; 25 uA, L=2u for matching, the copies need not match the core
xrpq  vdd   dpq   vss   rppd  w=1u   l=23u
xpqc  vbq   pcr   pq    vdd   sg13_hv_pmos  w=14u  l=1u   ng=1   ; copy cascode density, so pq sits with the copies' drains

* PMOS cascode gate, replica diode and NMOS follower
xpcd  pcr   pcr   dpcd  vdd   sg13_hv_pmos  w=2.5u l=1u   ng=1   ; 1/12 unit at 25 uA, source Vds about Vdsat + 0.15 V
xrpcd vdd   dpcd  vss   rppd  w=1u   l=23u
* The level shift takes its current from a mirror of its own. Fed from vbq,
* it injected several hundred uA into pcr while vbq was still low at power-up
* and held every PMOS cascode off for 2 us at ss_cold.
xpm   pm    pm    dpm   vdd   sg13_hv_pmos  w=7.5u l=0.5u ng=1   ; 25 uA mirror input
xrpm  vdd   dpm   vss   rppd  w=1u   l=23u
xpgs  gpc   pm    dpgs  vdd   sg13_hv_pmos  w=7.5u l=0.5u ng=1   ; 25 uA into the level shift
xrpgs vdd   dpgs  vss   rppd  w=1u   l=23u
xnrs  gpc   gpc   pcr   vss   sg13_hv_nmos  w=80u  l=0.5u ng=8   ; follower replica, same density
xnfs  vdd   gpc   vbpc  vss   sg13_hv_nmos  w=160u l=0.5u ng=16  ; pulls vbpc up hard after the VDD hold
xcgpc vdd   gpc   cap_cmim  w=20u  l=20u

* vbi reference, undegenerated unit of the input tail
xpi   vbi   vbi   vdd   vdd   sg13_hv_pmos  w=80u  l=2u   ng=4   ; a sixth of the tail at the same L, Vsg near 1 V

* PMOS copies from the quiet line, four units of xpq for 100 uA
xp1   p1    vbq   dp1   vdd   sg13_hv_pmos  w=60u  l=2u   ng=4   ; 100 uA into the vbn reference
xrp1  vdd   dp1   vss   rppd  w=4u   l=23u
xp1c  rn    pcr   p1    vdd   sg13_hv_pmos  w=56u  l=1u   ng=4
xp2   p2    vbq   dp2   vdd   sg13_hv_pmos  w=30u  l=2u   ng=2   ; 50 uA, the ncr diode and its replica
xrp2  vdd   dp2   vss   rppd  w=2u   l=23u
xp2c  ncr   pcr   p2    vdd   sg13_hv_pmos  w=28u  l=1u   ng=2
xp3   p3    vbq   dp3   vdd   sg13_hv_pmos  w=60u  l=2u   ng=4   ; 100 uA into the vbt replica
xrp3  vdd   dp3   vss   rppd  w=4u   l=23u
xp3c  ra    pcr   p3    vdd   sg13_hv_pmos  w=56u  l=1u   ng=4
xp4   p4    vbq   dp4   vdd   sg13_hv_pmos  w=30u  l=2u   ng=2   ; 50 uA follower pull-up
xrp4  vdd   dp4   vss   rppd  w=2u   l=23u
xp4c  vbnc  pcr   p4    vdd   sg13_hv_pmos  w=28u  l=1u   ng=2

* vbn reference, NMOS sink unit with its cascode
xnr   nr    vbns  dnr   vss   sg13_hv_nmos  w=12u  l=0.5u ng=2   ; two units of the core sink, 100 uA
xrnr  dnr   vss   vss   rppd  w=4u   l=30.7u                      ; 2 kohm, 0.2 V
xnrc  rn    ncr   nr    vss   sg13_hv_nmos  w=28u  l=1u   ng=4   ; core cascode density, 3.5 uA/um

* vbn drive, an NMOS flipped voltage follower inside the reference loop
* The release from ground pushes 135 fC into vbn as the sinks leave triode.
xcrn  rn    vss   cap_cmim  w=40u  l=40u                          ; 2.4 pF, reference loop crossover 10 to 17 MHz
xnfl  vdd   nx    vss   rppd  w=1u   l=140u                        ; 36 kohm, 50 uA at tt
xnf   nx    rn    vbn   vss   sg13_hv_nmos  w=200u l=0.5u ng=20  ; follower, wide so that rn leaves xp1c in saturation at ss_hot
xnsh  vbnf  nx    vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1   ; shunt, strong downward, leaves xnf 0.14 to 0.52 V of Vds

* NMOS cascode gate, replica diode and PMOS follower
xncd  ncr   ncr   dncd  vss   sg13_hv_nmos  w=1u   l=1u   ng=1   ; 25 uA, sized for the cascodes' real threshold, sink Vds near 0.45 V
xrncd dncd  vss   vss   rppd  w=1u   l=70u
xpns  ncr   gnc   gnc   ncr   sg13_hv_pmos  w=32u  l=0.5u ng=4   ; follower replica, body to source
xpfn  vss   gnc   vbnc  vbnc  sg13_hv_pmos  w=64u  l=0.5u ng=8   ; pulls vbnc down hard after the ground hold
xcgnc gnc   vss   cap_cmim  w=20u  l=20u

* vbt replica, sensed at vbts so that a bench can break the loop
xrs   ra    vcm   rt    vss   sg13_hv_nmos  w=40u  l=0.5u ng=4   ; sensor density, so rt sits at vcm - Vgs like the tails
xrt   rt    vbts  vss   vss   sg13_hv_nmos  w=48u  l=1u   ng=4   ; two sensor tail units, 100 uA

* vbt drive, a flipped voltage follower inside the replica loop
* The tails' overlap injects tens of uA into vbt for the whole slew after a
* release, so the line needs about 100 ohm up to 100 MHz, which a plain
* follower cannot give at 100 uA. The shunt closes a local loop around the
* follower. Its gain is set by xrfl alone, so that fx pins the second pole
* above the local crossover and no slow doublet stores the kick.
xrfl  vdd   fx    vss   rppd  w=1u   l=96u                        ; 25 kohm, 86 uA at tt, local loop gain about 7
xrf   fx    ra    vbt   vss   sg13_hv_nmos  w=40u  l=0.5u ng=8   ; follower pole well above the replica loop crossover
xrsh  vbtf  fx    vss   vss   sg13_hv_nmos  w=6u   l=1u   ng=1   ; shunt, gate near 1.15 V leaves xrf 0.24 to 0.41 V of Vds

* bypass
xcbp  vdd   vbp   cap_cmim  w=30u  l=30u
xcbi  vdd   vbi   cap_cmim  w=30u  l=30u
xcbq  vdd   vbq   cap_cmim  w=20u  l=20u
xcbpc vdd   pcr   cap_cmim  w=20u  l=20u
xcbnc ncr   vss   cap_cmim  w=20u  l=20u
xcbn  vbn   vss   cap_cmim  w=30u  l=30u
xcbt  vbt   vss   cap_cmim  w=30u  l=30u
xcrf  ra    vss   cap_cmim  w=140u l=140u                        ; 29 pF, slow replica loop, so that it stores little of each kick

.ends bias
