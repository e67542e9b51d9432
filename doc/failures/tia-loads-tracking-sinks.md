# Common-mode loop lost with the sinks on the tracking reference

## Case

The first tracking reference fed csa_tia's existing ibt pin, so the load sources, the fixed sinks at xp and xn and the cascode bias all followed the nfet_01v8_lvt constant-g_m law. The tia bench (extracted pair, degeneration and stage, bias from its netlist) failed at ff_hot, ff_rchigh_hot and fs_hot: the common-mode loop's gain was 0.000245 at its lowest frequency, so csa_cmfb had no control left.

## Cause

In weak and moderate inversion a constant-g_m current rises with temperature, here from 9 uA to 20 uA between ff_cold and ff_hot, against a smaller rise of the pfet reference that sets the pair's current. The fixed sinks then drew more than the pair and R_F deliver at xp and xn, and the steered sinks that csa_cmfb drives ran out of range.

## Fix

The stage takes its load current alone from the tracking reference, through a new pin ibl with its own diode MBIAS. The sinks and the cascode bias stay on ibt and the pfet law, through a new diode MBIASN. The common-mode loop then kept 80 to 89 degrees at all fifteen corners.
