v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
csa_dac.sch   Sign-magnitude offset-trim current DAC
----------------------------------------------------------------------------} -600 -420 0 0 0.35 0.35 {}
C {iopin.sym} -520 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -520 -120 0 0 {name=p3 lab=xp}
C {iopin.sym} -520 -80 0 0 {name=p4 lab=xn}
C {ipin.sym} -520 -40 0 0 {name=p5 lab=trim_5}
C {ipin.sym} -520 0 0 0 {name=p6 lab=trim_4}
C {ipin.sym} -520 40 0 0 {name=p7 lab=trim_3}
C {ipin.sym} -520 80 0 0 {name=p8 lab=trim_2}
C {ipin.sym} -520 120 0 0 {name=p9 lab=trim_1}
C {ipin.sym} -520 160 0 0 {name=p10 lab=trim_0}
C {ipin.sym} -520 200 0 0 {name=p11 lab=rng5}
C {ipin.sym} -520 240 0 0 {name=p12 lab=rng5_b}
C {ipin.sym} -520 280 0 0 {name=p13 lab=idac}
T {========================================
Reference
========================================} -60 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=Rref W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -270 0 1 {name=l14 sig_type=std_logic lab=idac}
C {lab_pin.sym} 0 -210 0 1 {name=l15 sig_type=std_logic lab=refgate}
C {lab_pin.sym} -20 -240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lifts the cascode gates 0.3 V above the
sink gates. idac*R holds over temperature} 110 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=Mrefc L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 sig_type=std_logic lab=refgate}
C {lab_pin.sym} -20 -80 0 0 {name=l18 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 -50 0 1 {name=l19 sig_type=std_logic lab=refmid}
C {lab_pin.sym} 20 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {replica of the output cascode near mid-scale
current, so Mref sees the sinks' V_DS} 110 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -240 0 0 {name=Cgate model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -270 0 1 {name=l21 sig_type=std_logic lab=idac}
C {lab_pin.sym} 560 -210 0 1 {name=l22 sig_type=std_logic lab=vss}
T {holds the cascode gates still, so xp does
not couple into xn through them} 670 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mref L=7.5 W=54 nf=27 mult=1 ad=8.12 pd=64.12 as=8.12 ps=64.12 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l23 sig_type=std_logic lab=refmid}
C {lab_pin.sym} -20 80 0 0 {name=l24 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 20 110 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l26 sig_type=std_logic lab=vss}
T {27 quarter fingers: 2.8 uA of idac gives 0.104 uA
a quarter and I_lsb = 0.41 uA, a 0.4 mV step. The
finger count retunes I_lsb} 110 60 0 0 0.25 0.25 {}
T {========================================
Code complements
========================================} 840 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=Minvp_5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -210 0 1 {name=l27 sig_type=std_logic lab=trim_5_b}
C {lab_pin.sym} 880 -240 0 0 {name=l28 sig_type=std_logic lab=trim_5}
C {lab_pin.sym} 920 -270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -240 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Minvn_5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l31 sig_type=std_logic lab=trim_5_b}
C {lab_pin.sym} 880 -100 0 0 {name=l32 sig_type=std_logic lab=trim_5}
C {lab_pin.sym} 920 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -240 0 0 {name=Minvp_4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l35 sig_type=std_logic lab=trim_4_b}
C {lab_pin.sym} 1280 -240 0 0 {name=l36 sig_type=std_logic lab=trim_4}
C {lab_pin.sym} 1320 -270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -240 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=Minvn_4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l39 sig_type=std_logic lab=trim_4_b}
C {lab_pin.sym} 1280 -100 0 0 {name=l40 sig_type=std_logic lab=trim_4}
C {lab_pin.sym} 1320 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -240 0 0 {name=Minvp_3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l43 sig_type=std_logic lab=trim_3_b}
C {lab_pin.sym} 1680 -240 0 0 {name=l44 sig_type=std_logic lab=trim_3}
C {lab_pin.sym} 1720 -270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -240 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=Minvn_3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l47 sig_type=std_logic lab=trim_3_b}
C {lab_pin.sym} 1680 -100 0 0 {name=l48 sig_type=std_logic lab=trim_3}
C {lab_pin.sym} 1720 -70 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -240 0 0 {name=Minvp_2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l51 sig_type=std_logic lab=trim_2_b}
C {lab_pin.sym} 2080 -240 0 0 {name=l52 sig_type=std_logic lab=trim_2}
C {lab_pin.sym} 2120 -270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -240 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=Minvn_2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l55 sig_type=std_logic lab=trim_2_b}
C {lab_pin.sym} 2080 -100 0 0 {name=l56 sig_type=std_logic lab=trim_2}
C {lab_pin.sym} 2120 -70 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -240 0 0 {name=Minvp_1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 1 {name=l59 sig_type=std_logic lab=trim_1_b}
C {lab_pin.sym} 2480 -240 0 0 {name=l60 sig_type=std_logic lab=trim_1}
C {lab_pin.sym} 2520 -270 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -240 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=Minvn_1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l63 sig_type=std_logic lab=trim_1_b}
C {lab_pin.sym} 2480 -100 0 0 {name=l64 sig_type=std_logic lab=trim_1}
C {lab_pin.sym} 2520 -70 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -240 0 0 {name=Minvp_0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -210 0 1 {name=l67 sig_type=std_logic lab=trim_0_b}
C {lab_pin.sym} 2880 -240 0 0 {name=l68 sig_type=std_logic lab=trim_0}
C {lab_pin.sym} 2920 -270 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -240 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=Minvn_0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l71 sig_type=std_logic lab=trim_0_b}
C {lab_pin.sym} 2880 -100 0 0 {name=l72 sig_type=std_logic lab=trim_0}
C {lab_pin.sym} 2920 -70 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {========================================
Binary-weighted sinks and bit switches
========================================} -60 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=Mquarter_0 L=7.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=quarter_0}
C {lab_pin.sym} -20 840 0 0 {name=l76 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 20 870 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l78 sig_type=std_logic lab=vss}
T {2/7.5 um a quarter holds it within 1.5%
(1 sigma), so DNL stays under 0.3 LSB at
3 sigma in the 5 V/V range} 110 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 840 0 0 {name=Mrest_0 L=7.5 W=6 nf=3 mult=1 ad=1.16 pd=9.16 as=1.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l79 sig_type=std_logic lab=rest_0}
C {lab_pin.sym} 480 840 0 0 {name=l80 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 520 870 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 840 0 1 {name=l82 sig_type=std_logic lab=vss}
T {three quarters, dumped when rng5 = 1} 610 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mquarter_on_0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l83 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 520 0 0 {name=l84 sig_type=std_logic lab=trim_0}
C {lab_pin.sym} 20 550 0 1 {name=l85 sig_type=std_logic lab=quarter_0}
C {lab_pin.sym} 20 520 0 1 {name=l86 sig_type=std_logic lab=vss}
T {switches sit behind the output cascodes} 110 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=Mquarter_off_0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l88 sig_type=std_logic lab=trim_0_b}
C {lab_pin.sym} 20 710 0 1 {name=l89 sig_type=std_logic lab=quarter_0}
C {lab_pin.sym} 20 680 0 1 {name=l90 sig_type=std_logic lab=vss}
T {dump, so the sinks never change load} 110 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=Mrest_on_0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l91 sig_type=std_logic lab=rest}
C {lab_pin.sym} 480 520 0 0 {name=l92 sig_type=std_logic lab=trim_0}
C {lab_pin.sym} 520 550 0 1 {name=l93 sig_type=std_logic lab=rest_0}
C {lab_pin.sym} 520 520 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 680 0 0 {name=Mrest_off_0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 650 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 680 0 0 {name=l96 sig_type=std_logic lab=trim_0_b}
C {lab_pin.sym} 520 710 0 1 {name=l97 sig_type=std_logic lab=rest_0}
C {lab_pin.sym} 520 680 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=Mquarter_1 L=7.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l99 sig_type=std_logic lab=quarter_1}
C {lab_pin.sym} 980 840 0 0 {name=l100 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 1020 870 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 840 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 840 0 0 {name=Mrest_1 L=7.5 W=12 nf=6 mult=1 ad=1.74 pd=13.74 as=2.32 ps=18.32 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l103 sig_type=std_logic lab=rest_1}
C {lab_pin.sym} 1480 840 0 0 {name=l104 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 1520 870 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 840 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=Mquarter_on_1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l107 sig_type=std_logic lab=sum}
C {lab_pin.sym} 980 520 0 0 {name=l108 sig_type=std_logic lab=trim_1}
C {lab_pin.sym} 1020 550 0 1 {name=l109 sig_type=std_logic lab=quarter_1}
C {lab_pin.sym} 1020 520 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=Mquarter_off_1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 680 0 0 {name=l112 sig_type=std_logic lab=trim_1_b}
C {lab_pin.sym} 1020 710 0 1 {name=l113 sig_type=std_logic lab=quarter_1}
C {lab_pin.sym} 1020 680 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=Mrest_on_1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l115 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1480 520 0 0 {name=l116 sig_type=std_logic lab=trim_1}
C {lab_pin.sym} 1520 550 0 1 {name=l117 sig_type=std_logic lab=rest_1}
C {lab_pin.sym} 1520 520 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 680 0 0 {name=Mrest_off_1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 650 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 680 0 0 {name=l120 sig_type=std_logic lab=trim_1_b}
C {lab_pin.sym} 1520 710 0 1 {name=l121 sig_type=std_logic lab=rest_1}
C {lab_pin.sym} 1520 680 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=Mquarter_2 L=7.5 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l123 sig_type=std_logic lab=quarter_2}
C {lab_pin.sym} 1980 840 0 0 {name=l124 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 2020 870 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 840 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 840 0 0 {name=Mrest_2 L=7.5 W=24 nf=12 mult=1 ad=3.48 pd=27.48 as=4.06 ps=32.06 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 810 0 1 {name=l127 sig_type=std_logic lab=rest_2}
C {lab_pin.sym} 2480 840 0 0 {name=l128 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 2520 870 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 840 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=Mquarter_on_2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l131 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1980 520 0 0 {name=l132 sig_type=std_logic lab=trim_2}
C {lab_pin.sym} 2020 550 0 1 {name=l133 sig_type=std_logic lab=quarter_2}
C {lab_pin.sym} 2020 520 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 680 0 0 {name=Mquarter_off_2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 680 0 0 {name=l136 sig_type=std_logic lab=trim_2_b}
C {lab_pin.sym} 2020 710 0 1 {name=l137 sig_type=std_logic lab=quarter_2}
C {lab_pin.sym} 2020 680 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 520 0 0 {name=Mrest_on_2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 490 0 1 {name=l139 sig_type=std_logic lab=rest}
C {lab_pin.sym} 2480 520 0 0 {name=l140 sig_type=std_logic lab=trim_2}
C {lab_pin.sym} 2520 550 0 1 {name=l141 sig_type=std_logic lab=rest_2}
C {lab_pin.sym} 2520 520 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 680 0 0 {name=Mrest_off_2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 650 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 680 0 0 {name=l144 sig_type=std_logic lab=trim_2_b}
C {lab_pin.sym} 2520 710 0 1 {name=l145 sig_type=std_logic lab=rest_2}
C {lab_pin.sym} 2520 680 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 840 0 0 {name=Mquarter_3 L=7.5 W=16 nf=8 mult=1 ad=2.32 pd=18.32 as=2.9 ps=22.9 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 810 0 1 {name=l147 sig_type=std_logic lab=quarter_3}
C {lab_pin.sym} 2980 840 0 0 {name=l148 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 3020 870 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 840 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 840 0 0 {name=Mrest_3 L=7.5 W=48 nf=24 mult=1 ad=6.96 pd=54.96 as=7.54 ps=59.54 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 810 0 1 {name=l151 sig_type=std_logic lab=rest_3}
C {lab_pin.sym} 3480 840 0 0 {name=l152 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 3520 870 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 840 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=Mquarter_on_3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 490 0 1 {name=l155 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2980 520 0 0 {name=l156 sig_type=std_logic lab=trim_3}
C {lab_pin.sym} 3020 550 0 1 {name=l157 sig_type=std_logic lab=quarter_3}
C {lab_pin.sym} 3020 520 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 680 0 0 {name=Mquarter_off_3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 650 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 680 0 0 {name=l160 sig_type=std_logic lab=trim_3_b}
C {lab_pin.sym} 3020 710 0 1 {name=l161 sig_type=std_logic lab=quarter_3}
C {lab_pin.sym} 3020 680 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 520 0 0 {name=Mrest_on_3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l163 sig_type=std_logic lab=rest}
C {lab_pin.sym} 3480 520 0 0 {name=l164 sig_type=std_logic lab=trim_3}
C {lab_pin.sym} 3520 550 0 1 {name=l165 sig_type=std_logic lab=rest_3}
C {lab_pin.sym} 3520 520 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 680 0 0 {name=Mrest_off_3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 650 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 680 0 0 {name=l168 sig_type=std_logic lab=trim_3_b}
C {lab_pin.sym} 3520 710 0 1 {name=l169 sig_type=std_logic lab=rest_3}
C {lab_pin.sym} 3520 680 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 840 0 0 {name=Mquarter_4 L=7.5 W=32 nf=16 mult=1 ad=4.64 pd=36.64 as=5.22 ps=41.22 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 810 0 1 {name=l171 sig_type=std_logic lab=quarter_4}
C {lab_pin.sym} 3980 840 0 0 {name=l172 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 4020 870 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 840 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 840 0 0 {name=Mrest_4 L=7.5 W=96 nf=48 mult=1 ad=13.92 pd=109.92 as=14.5 ps=114.5 nrd=0.00302083 nrs=0.00302083 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 810 0 1 {name=l175 sig_type=std_logic lab=rest_4}
C {lab_pin.sym} 4480 840 0 0 {name=l176 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 4520 870 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 840 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 520 0 0 {name=Mquarter_on_4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 490 0 1 {name=l179 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3980 520 0 0 {name=l180 sig_type=std_logic lab=trim_4}
C {lab_pin.sym} 4020 550 0 1 {name=l181 sig_type=std_logic lab=quarter_4}
C {lab_pin.sym} 4020 520 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 680 0 0 {name=Mquarter_off_4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 650 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 680 0 0 {name=l184 sig_type=std_logic lab=trim_4_b}
C {lab_pin.sym} 4020 710 0 1 {name=l185 sig_type=std_logic lab=quarter_4}
C {lab_pin.sym} 4020 680 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 520 0 0 {name=Mrest_on_4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 490 0 1 {name=l187 sig_type=std_logic lab=rest}
C {lab_pin.sym} 4480 520 0 0 {name=l188 sig_type=std_logic lab=trim_4}
C {lab_pin.sym} 4520 550 0 1 {name=l189 sig_type=std_logic lab=rest_4}
C {lab_pin.sym} 4520 520 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 680 0 0 {name=Mrest_off_4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 650 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 680 0 0 {name=l192 sig_type=std_logic lab=trim_4_b}
C {lab_pin.sym} 4520 710 0 1 {name=l193 sig_type=std_logic lab=rest_4}
C {lab_pin.sym} 4520 680 0 1 {name=l194 sig_type=std_logic lab=vss}
T {========================================
Range, sign and output cascodes
========================================} -60 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=Mrange_on L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l195 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 1260 0 0 {name=l196 sig_type=std_logic lab=rng5_b}
C {lab_pin.sym} 20 1290 0 1 {name=l197 sig_type=std_logic lab=rest}
C {lab_pin.sym} 20 1260 0 1 {name=l198 sig_type=std_logic lab=vss}
T {rest joins the sum in the 20 V/V range} 110 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1260 0 0 {name=Mrange_off L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1230 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1260 0 0 {name=l200 sig_type=std_logic lab=rng5}
C {lab_pin.sym} 580 1290 0 1 {name=l201 sig_type=std_logic lab=rest}
C {lab_pin.sym} 580 1260 0 1 {name=l202 sig_type=std_logic lab=vss}
T {rest dumped in the 5 V/V range} 670 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1260 0 0 {name=Msign_p L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1230 0 1 {name=l203 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1100 1260 0 0 {name=l204 sig_type=std_logic lab=trim_5_b}
C {lab_pin.sym} 1140 1290 0 1 {name=l205 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1140 1260 0 1 {name=l206 sig_type=std_logic lab=vss}
T {trim_5 = 0 sinks from xp} 1230 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1260 0 0 {name=Msign_n L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l207 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1660 1260 0 0 {name=l208 sig_type=std_logic lab=trim_5}
C {lab_pin.sym} 1700 1290 0 1 {name=l209 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1700 1260 0 1 {name=l210 sig_type=std_logic lab=vss}
T {trim_5 = 1 sinks from xn} 1790 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1460 0 0 {name=Mcas_p L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1430 0 1 {name=l211 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1100 1460 0 0 {name=l212 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1140 1490 0 1 {name=l213 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1140 1460 0 1 {name=l214 sig_type=std_logic lab=vss}
T {output cascode: xp sees its drain, not the
sinks and switches behind it} 1230 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1460 0 0 {name=Mcas_n L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 1 {name=l215 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 1460 0 0 {name=l216 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1700 1490 0 1 {name=l217 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1700 1460 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1660 0 0 {name=Mkeep_p L=7.5 W=16 nf=8 mult=1 ad=2.32 pd=18.32 as=2.9 ps=22.9 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1630 0 1 {name=l219 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1100 1660 0 0 {name=l220 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 1140 1690 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1660 0 1 {name=l222 sig_type=std_logic lab=vss}
T {keeps each cascode saturated at code 0.
Equal on both sides, so it adds no offset} 1230 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1660 0 0 {name=Mkeep_n L=7.5 W=16 nf=8 mult=1 ad=2.32 pd=18.32 as=2.9 ps=22.9 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l223 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1660 1660 0 0 {name=l224 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 1700 1690 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1660 0 1 {name=l226 sig_type=std_logic lab=vss}
T {========================================
Estimated wire loads
========================================} 2540 1120 0 0 0.3 0.3 {}
C {capa.sym} 2600 1260 0 0 {name=Cw_sum m=1 value=5f}
C {lab_pin.sym} 2600 1230 0 1 {name=l227 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2600 1290 0 1 {name=l228 sig_type=std_logic lab=vss}
C {capa.sym} 2760 1260 0 0 {name=Cw_rest m=1 value=3f}
C {lab_pin.sym} 2760 1230 0 1 {name=l229 sig_type=std_logic lab=rest}
C {lab_pin.sym} 2760 1290 0 1 {name=l230 sig_type=std_logic lab=vss}
C {capa.sym} 2920 1260 0 0 {name=Cw_refgate m=1 value=20f}
C {lab_pin.sym} 2920 1230 0 1 {name=l231 sig_type=std_logic lab=refgate}
C {lab_pin.sym} 2920 1290 0 1 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 3080 1260 0 0 {name=Cw_idac m=1 value=5f}
C {lab_pin.sym} 3080 1230 0 1 {name=l233 sig_type=std_logic lab=idac}
C {lab_pin.sym} 3080 1290 0 1 {name=l234 sig_type=std_logic lab=vss}
