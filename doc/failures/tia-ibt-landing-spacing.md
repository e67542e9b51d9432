# ibt landing of csa_tia too close to MBIASN's diode

## Case

The first drawing of csa_tia with the split load bias passed LVS and the tia_f0 row, but `signoff run signoff/csa_tia.toml` failed DRC with one met1 spacing error in KLayout (m1.2) and five in Magic (met1.2), all near (13.4, 120.1).

## Cause

ibt's via1 sat on the gate contact of MBIASN, the new diode at the left end of the ibt segment. Its met1 pad came within 0.12 um of the met1 that carries MBIASN's drain stripe up into the same gate. MBN0 held that landing before, and its drain stripe stops at the diffusion.

## Fix

The ibt landing and its met2 strap end on MBN0's gate contact, as before the split, and the gate bar carries ibt on to MBIASN. The next DRC run gave no error.
