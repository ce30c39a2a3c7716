* kapwake current DAC: coarse and fine R/2R ladders into an opamp-held node
.subckt dac vreg vss ib preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 iout

* code drivers
* The drivers invert, so a code bit at 1 pulls its leg low and raises the current.
* On-resistance in a 2R leg sets the mid-scale step, so the upper coarse drivers scale
* with the bit weight.
xdcn0 dc0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; on-resistance well under 1 % of 2R
xdcp0 dc0 c0 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 4x the NMOS so both levels see a similar on-resistance
xdcn1 dc1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdcp1 dc1 c1 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdcn2 dc2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdcp2 dc2 c2 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdcn3 dc3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdcp3 dc3 c3 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdcn4 dc4 c4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 2x
xdcp4 dc4 c4 vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xdcn5 dc5 c5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 4x
xdcp5 dc5 c5 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xdcn6 dc6 c6 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 8x: MSB error under 0.1 LSB
xdcp6 dc6 c6 vreg vreg sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
xdfn0 df0 f0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; fine legs are near the coarse unit now, so wider drivers keep on-resistance under 1 % of 2R
xdfp0 df0 f0 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn1 df1 f1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp1 df1 f1 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn2 df2 f2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp2 df2 f2 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn3 df3 f3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp3 df3 f3 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn4 df4 f4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp4 df4 f4 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn5 df5 f5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp5 df5 f5 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn6 df6 f6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp6 df6 f6 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn7 df7 f7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp7 df7 f7 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdfn8 df8 f8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xdfp8 df8 f8 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xdct dct vreg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; matches a low LSB driver in the termination leg
xdcx dcx vreg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; grounded extra section that halves the ladder range
xdft dft vreg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; fine termination leg
xdfx dfx vss vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; fine extra section held at vreg, which moves the band down by about ten coarse steps

* coarse ladder, unit R about 36 kohm; 2R legs are two units in series so heads match
* Unit area 220 um2 keeps the mid-scale step monotonic under mismatch.
xrct1 cn0 ct0 vss sky130_fd_pr__res_high_po_1p41 l=156
xrct2 ct0 dct vss sky130_fd_pr__res_high_po_1p41 l=156
xrc0a cn0 cl0 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc0b cl0 dc0 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs0 cn0 cn1 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc1a cn1 cl1 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc1b cl1 dc1 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs1 cn1 cn2 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc2a cn2 cl2 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc2b cl2 dc2 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs2 cn2 cn3 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc3a cn3 cl3 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc3b cl3 dc3 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs3 cn3 cn4 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc4a cn4 cl4 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc4b cl4 dc4 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs4 cn4 cn5 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc5a cn5 cl5 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc5b cl5 dc5 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs5 cn5 cn6 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc6a cn6 cl6 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc6b cl6 dc6 vss sky130_fd_pr__res_high_po_1p41 l=156
xrcs6 cn6 cn7 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc7a cn7 cl7 vss sky130_fd_pr__res_high_po_1p41 l=156
xrc7b cl7 dcx vss sky130_fd_pr__res_high_po_1p41 l=156
xrcout cn7 a vss sky130_fd_pr__res_high_po_1p41 l=156

* fine ladder, unit R in narrow poly, into node a through 9R
* The ladder and its 9R output add up to 10R, so a coarse step is 20 fine codes. A ladder
* of 8R units put a 25 ns time constant on the low fine bits, which kept a one-code step
* out of the next burst at N = 2. Small units settle in about a nanosecond, and the single
* 9R resistor adds only its end capacitance.
xrft1 fn0 ft0 vss sky130_fd_pr__res_high_po_0p35 l=35.3 ; 33.8 kohm, the coarse unit's value
xrft2 ft0 dft vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf0a fn0 fl0 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf0b fl0 df0 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs0 fn0 fn1 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf1a fn1 fl1 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf1b fl1 df1 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs1 fn1 fn2 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf2a fn2 fl2 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf2b fl2 df2 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs2 fn2 fn3 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf3a fn3 fl3 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf3b fl3 df3 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs3 fn3 fn4 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf4a fn4 fl4 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf4b fl4 df4 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs4 fn4 fn5 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf5a fn5 fl5 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf5b fl5 df5 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs5 fn5 fn6 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf6a fn6 fl6 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf6b fl6 df6 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs6 fn6 fn7 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf7a fn7 fl7 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf7b fl7 df7 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs7 fn7 fn8 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf8a fn8 fl8 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf8b fl8 df8 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfs8 fn8 fn9 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf9a fn9 fl9 vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrf9b fl9 dfx vss sky130_fd_pr__res_high_po_0p35 l=35.3
xrfout fn9 a vss sky130_fd_pr__res_high_po_0p35 l=325.6 ; 9 units and their heads

* reference for node a: 4/7 of vreg sets the code-0 current near a tenth of full scale
xrdt0 vreg dv1 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdt1 dv1 dv2 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdt2 dv2 dv3 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdt3 dv3 dv4 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdt4 dv4 dv5 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdt5 dv5 vref vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb0 vref dw1 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb1 dw1 dw2 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb2 dw2 dw3 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb3 dw3 dw4 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb4 dw4 dw5 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb5 dw5 dw6 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb6 dw6 dw7 vss sky130_fd_pr__res_high_po_1p41 l=60
xrdb7 dw7 vss vss sky130_fd_pr__res_high_po_1p41 l=60
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF against kickback from the pair

* opamp
xbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; takes the 10 uA from the bias block
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 1:1 tail
xin1 o1 a tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1 ; low-Vt pair keeps the tail out of triode at 0.86 V input
xin2 g vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 nf=1
xld1 o1 o1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; short PMOS: at 0.3 um and longer |Vt| is near 1 V
xld2 g o1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xrcomp g gc vss sky130_fd_pr__res_high_po_1p41 l=20  ; Miller zero
xccomp gc a sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; Miller capacitor, 50 fF. The long mirror's gates load g enough, and 200 fF peaked the output noise near 30 MHz.

* M1 and the output copy
xm1 a g vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; M1, up to 9 uA into the ladders. Long lvt: a low gm per amp and 4x the area of w 6 l 0.18 cut its noise at the same Vsg
xm2 m2d g vreg vreg sky130_fd_pr__pfet_01v8_lvt w=55.8 l=1.5 ad=16.18 as=16.18 pd=112.78 ps=112.78 nf=1 ; 18.6x copy into the ring's quarter-size diodes, for 700 MHz at code 127 on the drawn ring at ss_hot. A long pair loses no current to short-channel effects
xen iout enb m2d vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; output enable, on while preset is high, sized for the output current
xepn enb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; vreg inverter on the vdd-level preset
xepp enb preset vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* wire
cw_a a vss 3f
cw_g g vss 3f
cw_vref vref vss 3f
cw_m2d m2d vss 3f
cw_iout iout vss 3f
.ends dac
