* dac, behavioural: output current proportional to the frequency that the codes ask for

* Current is 0.1 uA per MHz of f = 250 MHz + 4.7 MHz x coarse + 4.7/32 MHz x fine,
* so the ring's 10 kohm diode stand-in sits at 1 V per GHz.
.subckt dac vreg vss ib preset c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 iout
* opamp tail stand-in
rtail ib vss 60k

* code driver gate loads
cg0 c0 vss 2f
cg1 c1 vss 2f
cg2 c2 vss 2f
cg3 c3 vss 2f
cg4 c4 vss 2f
cg5 c5 vss 2f
cg6 c6 vss 2f
cg7 f0 vss 2f
cg8 f1 vss 2f
cg9 f2 vss 2f
cg10 f3 vss 2f
cg11 f4 vss 2f
cg12 f5 vss 2f
cg13 f6 vss 2f
cg14 f7 vss 2f
cg15 f8 vss 2f
cg16 preset vss 2f

* codes read at half of vreg
bcoarse coarse vss v = 1*(v(c0,vss) > 0.75) + 2*(v(c1,vss) > 0.75) + 4*(v(c2,vss) > 0.75)
+ + 8*(v(c3,vss) > 0.75) + 16*(v(c4,vss) > 0.75) + 32*(v(c5,vss) > 0.75) + 64*(v(c6,vss) > 0.75)
bfine fine vss v = 1*(v(f0,vss) > 0.75) + 2*(v(f1,vss) > 0.75) + 4*(v(f2,vss) > 0.75)
+ + 8*(v(f3,vss) > 0.75) + 16*(v(f4,vss) > 0.75) + 32*(v(f5,vss) > 0.75) + 64*(v(f6,vss) > 0.75)
+ + 128*(v(f7,vss) > 0.75) + 256*(v(f8,vss) > 0.75)
rcoarse coarse vss 1meg
rfine fine vss 1meg

* output branch enabled during preset
bout vreg iout i = 0.5*(1 + tanh(20*(v(preset,vss) - 0.75)))
+ * 1e-13 * (250e6 + 4.7e6*v(coarse,vss) + 4.7e6/32*v(fine,vss))
.ends dac
