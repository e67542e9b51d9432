# Tracking reference off its law at low supply and cold

## Case

The nfet_01v8_lvt constant-g_m core's g_m device must give the same g_m wherever only the supply changes. On the first cut (g_m device 10/0.15 um, pfet_01v8 mirror of 8/2 um, schematic netlists) an operating point at ss, -40 C gave 0.131 mS at 1.62 V and 0.190 mS at 1.98 V. With a pfet_01v8 mirror of 30/1 um it was 0.158 mS against 0.195 mS.

## Cause

At ss and -40 C the pfet_01v8 diode needs about 1.1 V, which left the degenerated branch's cascode at 1.62 V with 1 mV of V_DS, in triode. The core runs in weak inversion, where the current follows the mirror's ratio directly, and a mirror of 1 um length changed its ratio from 1.065 to 1.148 between 1.62 V and 1.98 V through its output conductance.

## Fix

A pfet_01v8_lvt mirror of 60/4 um. The same operating points then gave 0.197 mS at 1.62 V and 0.207 mS at 1.98 V.
