* ---------------------------------------------------------------------------
* bias.sp                 wide-swing cascode bias, 20 uA reference
* ---------------------------------------------------------------------------
.subckt bias vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi

* reference input
xn0   iref  iref  dn0   vss   sg13_hv_nmos  w=9.6u l=2u   ng=2   ; 20 uA, 2/5 of a 50 uA copy
xrn0  dn0   vss   vss   rppd  w=2u   l=76.8u                      ; 10 kohm, 0.2 V

* copies of the reference, degenerated like it
xnc1  vbp   iref  dc1   vss   sg13_hv_nmos  w=48u  l=2u   ng=8   ; 100 uA into the vbp reference
xrc1  dc1   vss   vss   rppd  w=10u  l=76.8u
xnc2  vbi   iref  dc2   vss   sg13_hv_nmos  w=24u  l=2u   ng=4   ; feeds the vbi reference
xrc2  dc2   vss   vss   rppd  w=5u   l=76.8u
xnc3  vbpc  iref  dc3   vss   sg13_hv_nmos  w=24u  l=2u   ng=4   ; feeds the vbpc diode
xrc3  dc3   vss   vss   rppd  w=5u   l=76.8u
xnc4  vbt   iref  dc4   vss   sg13_hv_nmos  w=24u  l=2u   ng=4   ; follower pull-down
xrc4  dc4   vss   vss   rppd  w=5u   l=76.8u

* vbp reference, PMOS source unit with its cascode
xpr   pr    vbp   dpr   vdd   sg13_hv_pmos  w=60u  l=1u   ng=4   ; two units of the core source, 100 uA, area for the family ratio
xrpr  vdd   dpr   vss   rppd  w=4u   l=23u                        ; 1.5 kohm, 0.15 V
xprc  vbp   vbpc  pr    vdd   sg13_hv_pmos  w=56u  l=1u   ng=4   ; core cascode density, 1.75 uA/um

* vbpc diode
xpcd  vbpc  vbpc  dpcd  vdd   sg13_hv_pmos  w=5u   l=1u   ng=1   ; 1/6 unit, source Vds about Vdsat + 0.15 V
xrpcd vdd   dpcd  vss   rppd  w=2u   l=23u

* vbi reference, undegenerated unit of the input tail
xpi   vbi   vbi   vdd   vdd   sg13_hv_pmos  w=80u  l=2u   ng=4   ; a sixth of the tail at the same L, Vsg near 1 V

* PMOS copies for the NMOS lines and the replica, 100 uA for the vbn reference and the replica
xp1   p1    vbp   dp1   vdd   sg13_hv_pmos  w=60u  l=1u   ng=4
xrp1  vdd   dp1   vss   rppd  w=4u   l=23u
xp1c  vbn   vbpc  p1    vdd   sg13_hv_pmos  w=56u  l=1u   ng=4
xp2   p2    vbp   dp2   vdd   sg13_hv_pmos  w=30u  l=1u   ng=2
xrp2  vdd   dp2   vss   rppd  w=2u   l=23u
xp2c  vbnc  vbpc  p2    vdd   sg13_hv_pmos  w=28u  l=1u   ng=2
xp3   p3    vbp   dp3   vdd   sg13_hv_pmos  w=60u  l=1u   ng=4
xrp3  vdd   dp3   vss   rppd  w=4u   l=23u
xp3c  ra    vbpc  p3    vdd   sg13_hv_pmos  w=56u  l=1u   ng=4

* vbn reference, NMOS sink unit with its cascode
xnr   nr    vbn   dnr   vss   sg13_hv_nmos  w=24u  l=1u   ng=4   ; two units of the core sink, 100 uA
xrnr  dnr   vss   vss   rppd  w=4u   l=30.7u                      ; 2 kohm, 0.2 V
xnrc  vbn   vbnc  nr    vss   sg13_hv_nmos  w=28u  l=1u   ng=4   ; core cascode density, 3.5 uA/um

* vbnc diode
xncd  vbnc  vbnc  dncd  vss   sg13_hv_nmos  w=2u   l=1u   ng=1   ; 1/6 unit, sink Vds about Vdsat + 0.15 V
xrncd dncd  vss   vss   rppd  w=2u   l=30.7u

* vbt replica: a third of a sensor on two tail units, 100 uA
xrs   ra    vcm   rt    vss   sg13_hv_nmos  w=20u  l=0.5u ng=2   ; sensor density, so rt sits at vcm - Vgs like the tails
xrt   rt    vbt   vss   vss   sg13_hv_nmos  w=48u  l=1u   ng=4   ; two sensor tail units
xrf   vdd   ra    vbt   vss   sg13_hv_nmos  w=10u  l=1u   ng=2   ; follower closes the replica loop

* bypass
xcbp  vdd   vbp   cap_cmim  w=30u  l=30u
xcbi  vdd   vbi   cap_cmim  w=30u  l=30u
xcbpc vdd   vbpc  cap_cmim  w=20u  l=20u
xcbnc vbnc  vss   cap_cmim  w=20u  l=20u
xcbn  vbn   vss   cap_cmim  w=30u  l=30u
xcbt  vbt   vss   cap_cmim  w=30u  l=30u
xcrf  ra    vss   cap_cmim  w=56u  l=56u                          ; dominant pole of the replica loop, well under the vbt pole

.ends bias
