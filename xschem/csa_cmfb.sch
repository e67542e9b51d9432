v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa_cmfb.sch   output common-mode loop
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=vcmc}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ibc}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RSP W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=ocm}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {51 kOhm sense, light load on the followers} 30 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RSN W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {51 kOhm sense, light load on the followers} 430 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RR1 W=1 L=469 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l8 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {153 kOhm, reference at vdd/4} 830 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RR2 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1200 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {51 kOhm} 1230 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MBIAS L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l13 sig_type=std_logic lab=ibc}
C {lab_pin.sym} -20 250 0 0 {name=l14 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 20 220 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA reference} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MT L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 250 0 0 {name=l18 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 420 220 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 250 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA tail} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=ME1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l21 sig_type=std_logic lab=ed}
C {lab_pin.sym} 780 250 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 220 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 250 0 1 {name=l24 sig_type=std_logic lab=tail}
T {lvt keeps the tail in saturation at 1.62 V} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=ME2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l25 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1180 250 0 0 {name=l26 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1220 220 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 250 0 1 {name=l28 sig_type=std_logic lab=tail}
T {lvt keeps the tail in saturation at 1.62 V} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MM1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l29 sig_type=std_logic lab=ed}
C {lab_pin.sym} 780 500 0 0 {name=l30 sig_type=std_logic lab=ed}
C {lab_pin.sym} 820 530 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {density of the I_RF sinks} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MM2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l33 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1180 500 0 0 {name=l34 sig_type=std_logic lab=ed}
C {lab_pin.sym} 1220 530 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {short, keeps the mirror pole high} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CC1 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l37 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 0 530 0 1 {name=l38 sig_type=std_logic lab=vss}
T {C_C half, UGF near 13 MHz} 30 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CC2 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l39 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 400 530 0 1 {name=l40 sig_type=std_logic lab=vss}
T {C_C half, UGF near 13 MHz} 430 460 0 0 0.2 0.2 {}
