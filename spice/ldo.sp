* kapwake LDO: 1.5 V from vdd through a PMOS pass, with a three-stage error amplifier

.subckt ldo vdd vss vref ibias vreg

* bias
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1        ; diode for the 4.2 uA from bias
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 ad=2.25 as=3.37 pd=1.16 ps=9.5 nf=4       ; 14.3 uA tail at tt as before; at 0.12 V it does not follow the W ratio, so W is trimmed, not 4x

* first stage
xm1 a fb tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=4.35 pd=1.16 ps=11.74 nf=4           ; weak inversion for gm at about 7 uA, half the tail
xm2 o1 vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=4.35 pd=1.16 ps=11.74 nf=4        ; matches xm1
xma a a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              ; mirror load, L 0.5 for gain
xmb o1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1             ; matches xma

* first-stage gain
* A resistor from o1 to the mirror's diode node sets the gain without an offset, since both
* sit at the same level when the loop is balanced. vreg then lies on a load line of about
* 30 ohm below the crossover, so every run starts from the same vreg whatever N is. The
* lag-lead network to vdd that this replaces settled over microseconds after every change
* of the average load.
xrz o1 a vss sky130_fd_pr__res_high_po_0p35 l=300                                                    ; 270 kOhm, 62 degrees at full load at ss_hot; 300 kOhm left the top without an operating point at ff_cold

* second stage
xm3 d3 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1             ; same L as xmb, so o1 idles near node a
xmn d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1           ; low-impedance hand-off to ground

* gate drive
xmm c d3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            ; 1:1 with xmn, about 10 uA at full load
xmc g vref c vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1        ; cascode keeps vdd ripple on g out of the sink current
xmd g g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1            ; 1:100 replica of the pass, holds g to vdd at 10 MHz

* pass
xmp vreg g vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.18 ad=72.5 as=75.4 pd=14.5 ps=35.1 nf=50         ; L 0.18 cuts DIBL at the 160 mV drop, W keeps vdsat below it at ss_hot

* feedback divider
xrt vreg fb vss sky130_fd_pr__res_high_po_0p35 l=60.5                                                ; vreg = 2.01 vref, 1.50 V at tt
xrb fb vss vss sky130_fd_pr__res_high_po_0p35 l=60                                                   ; 55 kOhm, 14 uA divider
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1                                         ; 0.2 pF lead at the loop crossover

* output capacitor, MIM stacked over thin-oxide gate
xco vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=64 m=64                                       ; 116 pF of MIM over xcm, 0.058 mm2
xcm vss vreg vss vss sky130_fd_pr__nfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=192   ; 480 pF of inverted gate under xco; L 10 keeps the channel ESR under 1 ohm

* wire
cw1 g vss 5f
cw2 fb vss 2f
cw3 o1 vss 2f

.ends ldo
