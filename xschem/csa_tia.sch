v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa_tia.sch   Cherry-Hooper transimpedance stage
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=xn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=tp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=tn}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=ibt}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=ibl}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=vcmc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MAP L=0.18 W=320 nf=32 mult=1 ad=46.4 as=49.3 pd=329.28 ps=349.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M_A: wide for a low V_GS, so xp sits low at vcm 0 V hot; L 0.18 cuts DIBL} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MAN L=0.18 W=320 nf=32 mult=1 ad=46.4 as=49.3 pd=329.28 ps=349.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M_A: wide for a low V_GS, so xp sits low at vcm 0 V hot; L 0.18 cuts DIBL} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MCP L=0.3 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cascode, removes Miller load on xp; L 0.3 holds r_out at ff} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=MCN L=0.3 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 sig_type=std_logic lab=tn}
C {lab_pin.sym} 380 250 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 280 0 1 {name=l15 sig_type=std_logic lab=cn}
C {lab_pin.sym} 420 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, removes Miller load on xp; L 0.3 holds r_out at ff} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MLP L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=tp}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ibl}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {210 uA load source at tt, from ibl} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MLN L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ibl}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {210 uA load source at tt, from ibl} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=RFP W=2 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 1 {name=l25 sig_type=std_logic lab=tp}
C {lab_pin.sym} 800 280 0 1 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} 780 250 0 0 {name=l27 sig_type=std_logic lab=vss}
T {R_F 24.6 kOhm, 2 um wide to match} 830 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=RFN W=2 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 1 {name=l28 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1200 280 0 1 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {R_F 24.6 kOhm, 2 um wide to match} 1230 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RLP W=2 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 1 {name=l31 sig_type=std_logic lab=tp}
C {lab_pin.sym} 800 530 0 1 {name=l32 sig_type=std_logic lab=tcm}
C {lab_pin.sym} 780 500 0 0 {name=l33 sig_type=std_logic lab=vss}
T {R_L half 5.6 kOhm sets a with the tracking load current} 830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RLN W=2 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 1 {name=l34 sig_type=std_logic lab=tcm}
C {lab_pin.sym} 1200 530 0 1 {name=l35 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1180 500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {R_L half 5.6 kOhm sets a with the tracking load current} 1230 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CX W=8.7 L=8.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1600 530 0 1 {name=l38 sig_type=std_logic lab=xn}
T {C_X 0.15 pF, the MIM share left beside the C_gs of M_A} 1630 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MSP L=2 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 500 0 0 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l41 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 20 500 0 1 {name=l42 sig_type=std_logic lab=vss}
T {fixed sink 160 uA, 256 um2 for matching} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MSN L=2 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 500 0 0 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 530 0 1 {name=l45 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 420 500 0 1 {name=l46 sig_type=std_logic lab=vss}
T {fixed sink 160 uA, 256 um2 for matching} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MQP L=2.8 W=56 nf=4 mult=1 ad=8.12 as=12.18 pd=57.16 ps=85.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l47 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 750 0 0 {name=l48 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 20 780 0 1 {name=l49 sig_type=std_logic lab=sqp}
C {lab_pin.sym} 20 750 0 1 {name=l50 sig_type=std_logic lab=vss}
T {I_RF share near 60 uA, steered by csa_cmfb; wide for a low V_DS,sat at ff_hot} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MQN L=2.8 W=56 nf=4 mult=1 ad=8.12 as=12.18 pd=57.16 ps=85.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l51 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 750 0 0 {name=l52 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 420 780 0 1 {name=l53 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 420 750 0 1 {name=l54 sig_type=std_logic lab=vss}
T {I_RF share near 60 uA, steered by csa_cmfb; wide for a low V_DS,sat at ff_hot} 460 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MBIAS L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l55 sig_type=std_logic lab=ibl}
C {lab_pin.sym} -20 1000 0 0 {name=l56 sig_type=std_logic lab=ibl}
C {lab_pin.sym} 20 970 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {diode on ibl, load current from the tracking reference} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MBN0 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l59 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 1000 0 0 {name=l60 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 420 970 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {10 uA into the sink reference} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MBN1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 1000 0 0 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 1030 0 1 {name=l65 sig_type=std_logic lab=snb}
C {lab_pin.sym} 820 1000 0 1 {name=l66 sig_type=std_logic lab=vss}
T {sink reference, 1/16 of MSP} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MBC0 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l67 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 1000 0 0 {name=l68 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 1220 970 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {10 uA into the cascode reference} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1250 0 0 {name=MBC1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l71 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 780 1250 0 0 {name=l72 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 1280 0 1 {name=l73 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 1250 0 1 {name=l74 sig_type=std_logic lab=vss}
T {stacks one V_GS on vmid for vcas} 860 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1250 0 0 {name=MBC2 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l75 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1180 1250 0 0 {name=l76 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1220 1280 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1250 0 1 {name=l78 sig_type=std_logic lab=vss}
T {vmid, so V_DS(M_A) sits near V_GS(M_A)} 1260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MBIASN L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l79 sig_type=std_logic lab=ibt}
C {lab_pin.sym} -20 1250 0 0 {name=l80 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 20 1220 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1250 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {diode of the sink and cascode mirrors} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 500 0 0 {name=RSP W=28.3 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 470 0 1 {name=l83 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 2400 530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l85 sig_type=std_logic lab=vss}
T {0.5 kOhm of 1160 um2 against sink mismatch} 2430 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 500 0 0 {name=RSN W=28.3 L=41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 470 0 1 {name=l86 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2800 530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 500 0 0 {name=l88 sig_type=std_logic lab=vss}
T {0.5 kOhm of 1160 um2 against sink mismatch} 2830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 750 0 0 {name=RQP W=8 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 720 0 1 {name=l89 sig_type=std_logic lab=sqp}
C {lab_pin.sym} 2400 780 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 750 0 0 {name=l91 sig_type=std_logic lab=vss}
T {1.5 kOhm of 278 um2, 0.09 V at 60 uA} 2430 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 750 0 0 {name=RQN W=8 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 720 0 1 {name=l92 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 2800 780 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 750 0 0 {name=l94 sig_type=std_logic lab=vss}
T {1.5 kOhm of 278 um2, 0.09 V at 60 uA} 2830 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1000 0 0 {name=RNB W=1 L=23.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 970 0 1 {name=l95 sig_type=std_logic lab=snb}
C {lab_pin.sym} 2400 1030 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1000 0 0 {name=l97 sig_type=std_logic lab=vss}
T {16 times RSP, keeps the ratio} 2430 960 0 0 0.2 0.2 {}
