# Start-up pull-up held start high at ff, -40 C

## Case

The first start-up circuit pulled start up through a pfet_01v8 of 0.42/20 with its gate at vss, against Msense (1/0.5) driven from ngate. At ff, 1.98 V, -40 C the running bias left start at 1.14 V, and the pull-up drew 0.95 uA.

## Cause

A pull-up that is always on draws its saturation current for good, which is largest at the fast, cold, high-supply corner, and Msense at V_GS near 0.68 V could not sink it with little V_DS.

## Fix

Mpull is 0.5/4 with its gate on ncasc. It is fully on while the bias is off (ncasc at 0 V) and in weak inversion once ncasc is up, so it draws at most 0.19 uA (ff, 125 C). Msense is 2/0.5. start sits within 4 mV of vss at every corner.
