* kapwake bias: weak-inversion beta multiplier, vref from a gate-source voltage plus a PTAT drop

.subckt bias vdd vss vref ib_ldo ib_dac

* core NMOS pair
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=1.16 as=1.74 pd=0.58 ps=5.16 nf=2       ; W/L 4 at 1.5 uA keeps it in weak inversion
xn2 vp nb ns vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=9.28 as=10.44 pd=2.32 ps=7.96 nf=16     ; 8x xn1 sets about 75 mV across xrs at 27 C
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=55                                            ; 50 kOhm, sets 1.5 uA a branch

* core PMOS mirror
xp1 nb vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1      ; L 1 for output resistance, which sets the line regulation of vref
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1      ; matches xp1
xcv vp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1                                     ; 1.8 pF ties the mirror gate to vdd, so 10 MHz ripple leaves Vsg alone

* current outputs
xp3 ib_ldo vp vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=1 ad=3.77 as=5.66 pd=0.58 ps=14.16 nf=2  ; half of xp4, 4.2 uA at tt, keeps the total under 30 uA at ss, 105 C, low passives; the LDO mirror restores its tail
xp4 ib_dac vp vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 ad=7.54 as=11.31 pd=1.16 ps=29.47 nf=4  ; 8.4 uA at tt, fingers as xp3

* reference branch
xp5 vr0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1      ; core current into the reference
xr2 vr0 vr1 vss sky130_fd_pr__res_high_po_0p35 l=110                                           ; 100 kOhm, PTAT drop cancels the slope of xn3
xn3 vr1 vr1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1        ; CTAT gate-source voltage, about -0.5 mV/K

* vref filter, 40 kHz
xrf vr0 vref vss sky130_fd_pr__res_high_po_0p35 l=600                                          ; 550 kOhm
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4                                      ; 7.3 pF

* start-up
xs0 sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  ; two long PMOS keep the pull-up near 0.3 uA
xs1 su vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   ; second half of the pull-up
xs2 su nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=3.48 pd=1.16 ps=9.16 nf=4        ; 4x xn1, sinks far more than the pull-up once the core runs
xs3 vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1       ; kicks the PMOS gate low while the core is off

* wire
cw1 vp vss 3f
cw2 nb vss 3f
cw3 vref vss 2f

.ends bias
