v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
csa_bias.sch   Two constant-gm biases, start-up and DAC reference
----------------------------------------------------------------------------} -600 -420 0 0 0.35 0.35 {}
C {iopin.sym} -520 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -160 0 0 {name=p2 lab=vss}
C {opin.sym} -520 -120 0 0 {name=p3 lab=ibp}
C {opin.sym} -520 -80 0 0 {name=p4 lab=ibd}
C {opin.sym} -520 -40 0 0 {name=p5 lab=ibt}
C {opin.sym} -520 0 0 0 {name=p6 lab=ibl}
C {opin.sym} -520 40 0 0 {name=p7 lab=ibs}
C {opin.sym} -520 80 0 0 {name=p8 lab=ibc}
C {opin.sym} -520 120 0 0 {name=p9 lab=idac}
T {========================================
Beta multiplier, K = 4
========================================} -60 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mgm L=0.25 W=15 nf=2 mult=1 ad=2.175 pd=15.58 as=4.35 ps=31.16 nrd=0.0193333 nrs=0.0193333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l9 sig_type=std_logic lab=pmid1}
C {lab_pin.sym} -20 -240 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {g_m device: 10 uA in 15 um,
the input pair's 0.667 uA/um at L = 0.25} 110 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=Mgmc L=0.25 W=30 nf=4 mult=1 ad=4.35 pd=31.16 as=6.525 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -80 0 0 {name=l14 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 20 -110 0 1 {name=l15 sig_type=std_logic lab=pmid1}
C {lab_pin.sym} 20 -80 0 1 {name=l16 sig_type=std_logic lab=pmid1}
T {cascode, holds V_SD of Mgm and Mdeg equal
so g_m*R does not follow vdd} 110 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=Rpc W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 1 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 0 110 0 1 {name=l18 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} -20 80 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 0.2 V of V_SD for Mgm} 110 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=Mdeg L=0.25 W=60 nf=8 mult=1 ad=8.7 pd=62.32 as=10.875 ps=77.9 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -210 0 1 {name=l20 sig_type=std_logic lab=pmid2}
C {lab_pin.sym} 540 -240 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 -270 0 1 {name=l22 sig_type=std_logic lab=degen}
C {lab_pin.sym} 580 -240 0 1 {name=l23 sig_type=std_logic lab=degen}
T {four times Mgm, own well} 670 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=Mdegc L=0.25 W=120 nf=16 mult=1 ad=17.4 pd=124.64 as=19.575 ps=140.22 nrd=0.00241667 nrs=0.00241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -50 0 1 {name=l24 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 540 -80 0 0 {name=l25 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 580 -110 0 1 {name=l26 sig_type=std_logic lab=pmid2}
C {lab_pin.sym} 580 -80 0 1 {name=l27 sig_type=std_logic lab=pmid2}
T {four times Mgmc} 670 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 -360 0 0 {name=Rgm W=1 L=25.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -390 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -330 0 1 {name=l29 sig_type=std_logic lab=degen}
C {lab_pin.sym} 540 -360 0 0 {name=l30 sig_type=std_logic lab=vss}
T {10.0 uA at tt, g_m(Mgm)*R = 1.3} 670 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 80 0 0 {name=Rnc W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 50 0 1 {name=l31 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 560 110 0 1 {name=l32 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 540 80 0 0 {name=l33 sig_type=std_logic lab=vss}
T {about 0.25 V of V_DS for the NMOS mirror} 670 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -80 0 0 {name=Mrefc L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -110 0 1 {name=l34 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1100 -80 0 0 {name=l35 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1140 -50 0 1 {name=l36 sig_type=std_logic lab=nmid3}
C {lab_pin.sym} 1140 -80 0 1 {name=l37 sig_type=std_logic lab=vss}
T {cascode} 1230 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=Mref L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 50 0 1 {name=l38 sig_type=std_logic lab=nmid3}
C {lab_pin.sym} 1100 80 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1140 110 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 80 0 1 {name=l41 sig_type=std_logic lab=vss}
T {reference of every NMOS mirror,
long for low V_DS error} 1230 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -80 0 0 {name=Mretc L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -110 0 1 {name=l42 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1660 -80 0 0 {name=l43 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1700 -50 0 1 {name=l44 sig_type=std_logic lab=nmid4}
C {lab_pin.sym} 1700 -80 0 1 {name=l45 sig_type=std_logic lab=vss}
T {cascode} 1790 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 80 0 0 {name=Mret L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 50 0 1 {name=l46 sig_type=std_logic lab=nmid4}
C {lab_pin.sym} 1660 80 0 0 {name=l47 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1700 110 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 80 0 1 {name=l49 sig_type=std_logic lab=vss}
T {matches Mref} 1790 60 0 0 0.25 0.25 {}
T {========================================
Start-up
========================================} 2340 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=Mpull L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 1 {name=l50 sig_type=std_logic lab=start}
C {lab_pin.sym} 2380 -240 0 0 {name=l51 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2420 -270 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -240 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {weak pull-up, off once ncasc is up} 2510 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -80 0 0 {name=Msense L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l54 sig_type=std_logic lab=start}
C {lab_pin.sym} 2380 -80 0 0 {name=l55 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 -50 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -80 0 1 {name=l57 sig_type=std_logic lab=vss}
T {pulls start low when running} 2510 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -240 0 0 {name=Mkick L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -270 0 1 {name=l58 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2940 -240 0 0 {name=l59 sig_type=std_logic lab=start}
C {lab_pin.sym} 2980 -210 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -240 0 1 {name=l61 sig_type=std_logic lab=vss}
T {pulls the PMOS gates on while start is high} 3070 -260 0 0 0.25 0.25 {}
T {========================================
Bias outputs, 10 uA each
========================================} -60 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=Mcas_ibp L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l62 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 420 0 0 {name=l63 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 20 450 0 1 {name=l64 sig_type=std_logic lab=nsrc_ibp}
C {lab_pin.sym} 20 420 0 1 {name=l65 sig_type=std_logic lab=vss}
T {cascode keeps the current within 0.2%
for the port at vdd-1.1 V to vdd-0.6 V} 110 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=Mout_ibp L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l66 sig_type=std_logic lab=nsrc_ibp}
C {lab_pin.sym} -20 580 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 610 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l69 sig_type=std_logic lab=vss}
T {copy of Mref} 110 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 0 {name=Mcas_ibd L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l70 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 540 420 0 0 {name=l71 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 580 450 0 1 {name=l72 sig_type=std_logic lab=nsrc_ibd}
C {lab_pin.sym} 580 420 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 580 0 0 {name=Mout_ibd L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 550 0 1 {name=l74 sig_type=std_logic lab=nsrc_ibd}
C {lab_pin.sym} 540 580 0 0 {name=l75 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 580 610 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 580 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 420 0 0 {name=Mcas_ibt L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 390 0 1 {name=l78 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 1100 420 0 0 {name=l79 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1140 450 0 1 {name=l80 sig_type=std_logic lab=nsrc_ibt}
C {lab_pin.sym} 1140 420 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 580 0 0 {name=Mout_ibt L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 550 0 1 {name=l82 sig_type=std_logic lab=nsrc_ibt}
C {lab_pin.sym} 1100 580 0 0 {name=l83 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1140 610 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 580 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=Mcas_ibs L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 390 0 1 {name=l86 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 1660 420 0 0 {name=l87 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1700 450 0 1 {name=l88 sig_type=std_logic lab=nsrc_ibs}
C {lab_pin.sym} 1700 420 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 580 0 0 {name=Mout_ibs L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l90 sig_type=std_logic lab=nsrc_ibs}
C {lab_pin.sym} 1660 580 0 0 {name=l91 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1700 610 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 580 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 420 0 0 {name=Mcas_ibc L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 390 0 1 {name=l94 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 2220 420 0 0 {name=l95 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2260 450 0 1 {name=l96 sig_type=std_logic lab=nsrc_ibc}
C {lab_pin.sym} 2260 420 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 580 0 0 {name=Mout_ibc L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 550 0 1 {name=l98 sig_type=std_logic lab=nsrc_ibc}
C {lab_pin.sym} 2220 580 0 0 {name=l99 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2260 610 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 580 0 1 {name=l101 sig_type=std_logic lab=vss}
T {========================================
DAC reference, PTAT plus V_GS/R
========================================} -60 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mbias L=0.25 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l102 sig_type=std_logic lab=bmid}
C {lab_pin.sym} -20 900 0 0 {name=l103 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 870 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {2 uA into Mvgs} 110 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=Mbiasc L=0.25 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l106 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 1060 0 0 {name=l107 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 20 1030 0 1 {name=l108 sig_type=std_logic lab=bmid}
C {lab_pin.sym} 20 1060 0 1 {name=l109 sig_type=std_logic lab=bmid}
T {cascode} 110 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1220 0 0 {name=Mvgs L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1190 0 1 {name=l110 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 1220 0 0 {name=l111 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 580 1250 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1220 0 1 {name=l113 sig_type=std_logic lab=vss}
T {weak inversion for a steep CTAT V_GS,
lvt for headroom at 1.62 V and -40 C} 670 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1060 0 0 {name=Mfollow L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1030 0 1 {name=l114 sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 1060 0 0 {name=l115 sig_type=std_logic lab=drive}
C {lab_pin.sym} 580 1090 0 1 {name=l116 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 580 1060 0 1 {name=l117 sig_type=std_logic lab=vss}
T {follower, puts V_GS across Rvgs} 670 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1220 0 0 {name=Rvgs W=0.35 L=209 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1190 0 1 {name=l118 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 1120 1250 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1220 0 0 {name=l120 sig_type=std_logic lab=vss}
T {V_GS/R share, 2.1 uA at tt} 1230 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1020 0 0 {name=Ccomp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 990 0 1 {name=l121 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1120 1050 0 1 {name=l122 sig_type=std_logic lab=vss}
T {0.8 pF dominant pole of the V_GS loop} 1230 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1060 0 0 {name=Mptatc L=0.5 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l123 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1660 1060 0 0 {name=l124 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1700 1090 0 1 {name=l125 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1700 1060 0 1 {name=l126 sig_type=std_logic lab=vss}
T {cascode} 1790 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1220 0 0 {name=Mptat L=2 W=1.05 nf=1 mult=1 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1190 0 1 {name=l127 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1660 1220 0 0 {name=l128 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1700 1250 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1220 0 1 {name=l130 sig_type=std_logic lab=vss}
T {PTAT share, 1/12 of Mref; weight set
so idac*R moves under 1% over temperature} 1790 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 900 0 0 {name=Msum L=4 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l131 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2220 900 0 0 {name=l132 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2260 870 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 900 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {sums both shares, lvt for headroom} 2350 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=Mdac L=4 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l135 sig_type=std_logic lab=idac}
C {lab_pin.sym} 2780 900 0 0 {name=l136 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2820 870 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 900 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {idac = 2.8 uA at tt, 1:1 with Msum} 2910 880 0 0 0.25 0.25 {}
T {========================================
Estimated wire loads
========================================} 2340 -20 0 0 0.3 0.3 {}
C {capa.sym} 2400 120 0 0 {name=Cw_ngate m=1 value=10f}
C {lab_pin.sym} 2400 90 0 1 {name=l139 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2400 150 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 2560 120 0 0 {name=Cw_ncasc m=1 value=10f}
C {lab_pin.sym} 2560 90 0 1 {name=l141 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2560 150 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 2720 120 0 0 {name=Cw_pgate m=1 value=5f}
C {lab_pin.sym} 2720 90 0 1 {name=l143 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2720 150 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 2880 120 0 0 {name=Cw_pcasc m=1 value=5f}
C {lab_pin.sym} 2880 90 0 1 {name=l145 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2880 150 0 1 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 3040 120 0 0 {name=Cw_sum m=1 value=5f}
C {lab_pin.sym} 3040 90 0 1 {name=l147 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3040 150 0 1 {name=l148 sig_type=std_logic lab=vss}
T {========================================
Tracking reference, transimpedance loads
========================================} -60 1400 0 0 0.3 0.3 {}
T {nfet_01v8_lvt constant-g_m core; ibl feeds csa_tia's PMOS loads, so g_m,A*R_L is set by ratios} -60 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1840 0 0 {name=Mtgm L=0.18 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1810 0 1 {name=l149 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 540 1840 0 0 {name=l150 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 580 1870 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1840 0 1 {name=l152 sig_type=std_logic lab=vss}
T {g_m device: M_A's length,
near its current density} 670 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=Mtdeg L=0.18 W=80 nf=8 mult=1 ad=11.6 pd=82.32 as=14.5 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l153 sig_type=std_logic lab=tdrain}
C {lab_pin.sym} -20 2000 0 0 {name=l154 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 20 2030 0 1 {name=l155 sig_type=std_logic lab=tdeg}
C {lab_pin.sym} 20 2000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {four times Mtgm} 110 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 2160 0 0 {name=Rtgm W=2 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2130 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 2190 0 1 {name=l158 sig_type=std_logic lab=tdeg}
C {lab_pin.sym} -20 2160 0 0 {name=l159 sig_type=std_logic lab=vss}
T {sets g_m of Mtgm; width of R_L
so that the two track} 110 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1840 0 0 {name=Mtdegc L=0.15 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l160 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} -20 1840 0 0 {name=l161 sig_type=std_logic lab=tcasc}
C {lab_pin.sym} 20 1870 0 1 {name=l162 sig_type=std_logic lab=tdrain}
C {lab_pin.sym} 20 1840 0 1 {name=l163 sig_type=std_logic lab=vss}
T {cascode, holds V_DS of Mtdeg near
Mtgm's; DIBL at 0.18 um would
otherwise set the current} 110 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2000 0 0 {name=Mtrep L=0.18 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 1 {name=l164 sig_type=std_logic lab=trep}
C {lab_pin.sym} 1100 2000 0 0 {name=l165 sig_type=std_logic lab=trep}
C {lab_pin.sym} 1140 2030 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2000 0 1 {name=l167 sig_type=std_logic lab=vss}
T {replica of V_GS of Mtgm} 1230 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1840 0 0 {name=Mtrepc L=0.15 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1810 0 1 {name=l168 sig_type=std_logic lab=tcasc}
C {lab_pin.sym} 1100 1840 0 0 {name=l169 sig_type=std_logic lab=tcasc}
C {lab_pin.sym} 1140 1870 0 1 {name=l170 sig_type=std_logic lab=trep}
C {lab_pin.sym} 1140 1840 0 1 {name=l171 sig_type=std_logic lab=vss}
T {replica of the cascode's V_GS,
puts tdrain at V_GS of Mtgm} 1230 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1680 0 0 {name=Mtp1 L=4 W=60 nf=6 mult=1 ad=8.7 pd=61.74 as=11.6 ps=82.32 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1650 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1680 0 0 {name=l173 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 580 1710 0 1 {name=l174 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 580 1680 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {mirror, long so that vdd barely
moves the current} 670 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=Mtp2 L=4 W=60 nf=6 mult=1 ad=8.7 pd=61.74 as=11.6 ps=82.32 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l177 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 20 1710 0 1 {name=l178 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 20 1680 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {mirror diode; lvt for headroom: a
pfet_01v8 diode takes 1.1 V at ss
and -40 C, so at 1.62 V the
cascode would leave saturation} 110 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1680 0 0 {name=Mtp3 L=4 W=60 nf=6 mult=1 ad=8.7 pd=61.74 as=11.6 ps=82.32 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1650 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1680 0 0 {name=l181 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 1140 1710 0 1 {name=l182 sig_type=std_logic lab=tcasc}
C {lab_pin.sym} 1140 1680 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {feeds the cascode replica} 1230 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1680 0 0 {name=Mtp4 L=4 W=70 nf=7 mult=1 ad=11.6 pd=82.32 as=11.6 ps=82.32 nrd=0.00414286 nrs=0.00414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1680 0 0 {name=l185 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 1700 1710 0 1 {name=l186 sig_type=std_logic lab=tmirror}
C {lab_pin.sym} 1700 1680 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {output copy, 7/6 of the core} 1790 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1840 0 0 {name=Mtmirc L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1810 0 1 {name=l188 sig_type=std_logic lab=tmirror}
C {lab_pin.sym} 1660 1840 0 0 {name=l189 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1700 1870 0 1 {name=l190 sig_type=std_logic lab=tmid}
C {lab_pin.sym} 1700 1840 0 1 {name=l191 sig_type=std_logic lab=vss}
T {cascode} 1790 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2000 0 0 {name=Mtmir L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 1 {name=l192 sig_type=std_logic lab=tmid}
C {lab_pin.sym} 1660 2000 0 0 {name=l193 sig_type=std_logic lab=tmirror}
C {lab_pin.sym} 1700 2030 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2000 0 1 {name=l195 sig_type=std_logic lab=vss}
T {reference of the ibl mirror,
as Mref} 1790 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1840 0 0 {name=Mcas_ibl L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1810 0 1 {name=l196 sig_type=std_logic lab=ibl}
C {lab_pin.sym} 2220 1840 0 0 {name=l197 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2260 1870 0 1 {name=l198 sig_type=std_logic lab=nsrc_ibl}
C {lab_pin.sym} 2260 1840 0 1 {name=l199 sig_type=std_logic lab=vss}
T {cascode} 2350 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2000 0 0 {name=Mout_ibl L=2 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1970 0 1 {name=l200 sig_type=std_logic lab=nsrc_ibl}
C {lab_pin.sym} 2220 2000 0 0 {name=l201 sig_type=std_logic lab=tmirror}
C {lab_pin.sym} 2260 2030 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2000 0 1 {name=l203 sig_type=std_logic lab=vss}
T {1:1 copy, 11.4 uA at tt} 2350 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1680 0 0 {name=Mtpull L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1650 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1680 0 0 {name=l205 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2820 1710 0 1 {name=l206 sig_type=std_logic lab=tstart}
C {lab_pin.sym} 2820 1680 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {weak pull-up, off once ncasc is up} 2910 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1840 0 0 {name=Mtsense L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1810 0 1 {name=l208 sig_type=std_logic lab=tstart}
C {lab_pin.sym} 2780 1840 0 0 {name=l209 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 2820 1870 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1840 0 1 {name=l211 sig_type=std_logic lab=vss}
T {pulls tstart low when running} 2910 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2000 0 0 {name=Mtkick L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l212 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 2780 2000 0 0 {name=l213 sig_type=std_logic lab=tstart}
C {lab_pin.sym} 2820 2030 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 2000 0 1 {name=l215 sig_type=std_logic lab=vss}
T {pulls the PMOS gates on while
tstart is high} 2910 1980 0 0 0.25 0.25 {}
C {capa.sym} 3200 120 0 0 {name=Cw_tgate m=1 value=5f}
C {lab_pin.sym} 3200 90 0 1 {name=l216 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 3200 150 0 1 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 3360 120 0 0 {name=Cw_tpgate m=1 value=5f}
C {lab_pin.sym} 3360 90 0 1 {name=l218 sig_type=std_logic lab=tpgate}
C {lab_pin.sym} 3360 150 0 1 {name=l219 sig_type=std_logic lab=vss}
