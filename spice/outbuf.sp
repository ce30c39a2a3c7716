* outbuf: clock and run level shifters and drivers
.subckt outbuf vdd vreg vss clkg win clk_out run

* clock channel
xmk1n kb clkg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ complement for the shifter
xmk1p kb clkg vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x N
xmk2n ka clkg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ overpowers the cross pair at 1.5 V gate drive
xmk3n kh kb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ overpowers the cross pair at 1.5 V gate drive
xmk2p ka kh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cross pair, weak for a fast flip
xmk3p kh ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ cross pair, weak for a fast flip
xmk4n kc ka vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nf=1 $ strong N offsets the slow rise of the shifter
xmk4p kc ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 nf=1 $ weak P, trimmed for the duty cycle
xmk5n kd kc vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nf=1 $ weak N, trimmed for the duty cycle
xmk5p kd kc vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 nf=1 $ strong P, fan-out of three into the driver
xmk6n clk_out kd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 20-80 % fall within 150 ps into 100 fF at ss_hot
xmk6p clk_out kd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 20-80 % rise within 150 ps into 100 fF at ss_hot

* run channel
xmr1n rb win vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ complement for the shifter
xmr1p rb win vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x N
xmr2n ra win vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ a third of the clock shifter, adds delay toward the clock channel
xmr3n rh rb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ a third of the clock shifter, adds delay toward the clock channel
xmr2p ra rh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the clock shifter
xmr3p rh ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the clock shifter
xmr4n rc ra vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nf=1 $ strong N offsets the slow rise of the shifter
xmr4p rc ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 nf=1 $ weak P, trimmed for the duty cycle
xmr5n rd rc vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nf=1 $ weak N, trimmed for the duty cycle
xmr5p rd rc vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 nf=1 $ same as the clock channel
xmr6n run rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ a few fF of run load
xmr6p run rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ a few fF of run load

* wire
cw1 clk_out vss 5f
cw2 run vss 3f
.ends
