* ----------------------------------------------------------------------------
* csa_core.spice   Analog core of the current-sense amplifier
* ----------------------------------------------------------------------------
* The leaf cells come from their xschem schematics (build/xschem). The
* capacitors below are estimated wire loads between the blocks.

.subckt csa_core vdd vss inp inn outp outn rng5 rng5_b trim_5 trim_4 trim_3 trim_2 trim_1 trim_0

* signal path
xpair   vdd vss inp inn sp sn xp xn ibp ct                               csa_pair
xdegen  vdd vss sp sn rng5_b ibd ct                                   csa_degen
xtia    vdd vss xp xn tp tn ibt ibl vcmc                              csa_tia
xsf     vdd vss tp tn outp outn ibs                                   csa_sf
xcmfb   vdd vss outp outn vcmc ibc                                    csa_cmfb

* bias and trim
xbias   vdd vss ibp ibd ibt ibl ibs ibc idac                          csa_bias
xdac    vdd vss xp xn trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 rng5 rng5_b idac  csa_dac

* wire loads between blocks
cw_sp   sp   vss  20f
cw_sn   sn   vss  20f
cw_ct   ct   vss  20f
cw_xp   xp   vss  15f
cw_xn   xn   vss  15f
cw_vcmc vcmc vss  10f
cw_ibp  ibp  vss  20f
cw_ibd  ibd  vss  20f
cw_ibt  ibt  vss  20f
cw_ibl  ibl  vss  20f
cw_ibs  ibs  vss  20f
cw_ibc  ibc  vss  20f
cw_idac idac vss  20f

.ends csa_core
