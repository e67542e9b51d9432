v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa_sf.sch   NMOS source followers driving the comparator
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=tp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=tn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=ibs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFP L=0.25 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower, L=0.25 so g_ds holds A_sf at ff} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFN L=0.25 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {follower, L=0.25 so g_ds holds A_sf at ff} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MSP L=1 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {150 uA sink} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MSN L=1 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 250 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 280 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {150 uA sink} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MBIAS L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA reference} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MBN0 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA into the sink reference} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MBN1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 250 0 0 {name=l26 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 280 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sink reference, 1/15 of MSP} 860 210 0 0 0.2 0.2 {}
C {capa.sym} 1200 250 0 0 {name=Cw_outp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 220 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 280 0 1 {name=l30 sig_type=std_logic lab=vss}
T {route to the output pin} 1230 210 0 0 0.2 0.2 {}
C {capa.sym} 1600 250 0 0 {name=Cw_outn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 220 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {route to the output pin} 1630 210 0 0 0.2 0.2 {}
