v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa_degen.sch   switched source degeneration with peaking capacitors
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=rng5_b}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ibd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=ct}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R5P W=2 L=15.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=ct}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {2.72 kOhm, sets 5 V/V with the pair on ct} 30 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5N W=2 L=15.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=ct}
C {lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2.72 kOhm, sets 5 V/V with the pair on ct} 430 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R20P W=2 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 280 0 1 {name=l8 sig_type=std_logic lab=mp}
C {lab_pin.sym} -20 250 0 0 {name=l9 sig_type=std_logic lab=vss}
T {0.50 kOhm, with the switch sets 20 V/V} 30 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R20N W=2 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 1 {name=l10 sig_type=std_logic lab=mn}
C {lab_pin.sym} 400 280 0 1 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.50 kOhm, with the switch sets 20 V/V} 430 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=CPP W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 280 0 1 {name=l14 sig_type=std_logic lab=mp}
T {C_P 1.6 pF, lifts 20 V/V to meet 5 V/V} 830 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CPN W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1200 280 0 1 {name=l16 sig_type=std_logic lab=mn}
T {C_P 1.6 pF, lifts 20 V/V to meet 5 V/V} 1230 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MSW L=0.35 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=mp}
C {lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=ct}
T {range switch, 115 Ohm, well on the centre tap} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MBIAS L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l21 sig_type=std_logic lab=ibd}
C {lab_pin.sym} -20 750 0 0 {name=l22 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 20 720 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA reference} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MBN0 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 780 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 750 0 0 {name=l26 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 420 720 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 750 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA into the sink reference} 460 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MBN1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 750 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 780 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sink reference} 860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MGP0 L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 1000 0 0 {name=l34 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 20 970 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {30 uA pull-up, 20 ns edge on 0.35 pF} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MGP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 1000 0 0 {name=l38 sig_type=std_logic lab=rng5_b}
C {lab_pin.sym} 420 970 0 1 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 1000 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {gate follows rng5} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MGN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 780 1000 0 0 {name=l42 sig_type=std_logic lab=rng5_b}
C {lab_pin.sym} 820 1030 0 1 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} 820 1000 0 1 {name=l44 sig_type=std_logic lab=vss}
T {} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MGN0 L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1180 1000 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 1030 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l48 sig_type=std_logic lab=vss}
T {30 uA pull-down} 1260 960 0 0 0.2 0.2 {}
