v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa_pair.sch   PMOS input pair with split tails
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=sp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=sn}
C {opin.sym} -400 -420 0 0 {name=p7 lab=xp}
C {opin.sym} -400 -390 0 0 {name=p8 lab=xn}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=ibp}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=ct}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBIAS L=2 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {9 uA reference, tail density} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MTP L=2 W=140 nf=20 mult=1 ad=20.3 as=24.36 pd=145.8 ps=174.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=stp}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {200 uA tail, 280 um2; narrow for less sp load} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MTN L=2 W=140 nf=20 mult=1 ad=20.3 as=24.36 pd=145.8 ps=174.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=stn}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {200 uA tail, 280 um2; narrow for less sp load} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MP L=0.25 W=300 nf=20 mult=1 ad=52.2 as=43.5 pd=366.96 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 250 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 220 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 250 0 1 {name=l16 sig_type=std_logic lab=ct}
T {gm 3 mS at 200 uA; L 0.25 for headroom; well on ct} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MN L=0.25 W=300 nf=20 mult=1 ad=52.2 as=43.5 pd=366.96 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 780 250 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 220 0 1 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 250 0 1 {name=l20 sig_type=std_logic lab=ct}
T {gm 3 mS at 200 uA; L 0.25 for headroom; well on ct} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RTP W=28.3 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 1 {name=l30 sig_type=std_logic lab=stp}
C {lab_pin.sym} 1980 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {0.5 kOhm of 1160 um2 against tail mismatch} 2030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RTN W=28.3 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 30 0 1 {name=l33 sig_type=std_logic lab=stn}
C {lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.5 kOhm of 1160 um2 against tail mismatch} 2430 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RB W=1 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 30 0 1 {name=l36 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2780 0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {20 times RTP, keeps the ratio} 2830 -40 0 0 0.2 0.2 {}
