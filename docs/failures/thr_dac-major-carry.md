# thr_dac: code 128 below code 127 (major-carry error) without cascodes

**Seen.** First cut of `circuits/thr_dac.sp` (plain nmos_lvt unit sources, switch fins not
scaled with the bit). Scratch run `build/dev/slicer/scratch/dac1.py`, operating point of the DAC
alone: at tt, thp - thn = +0.68 mV at code 127 and -2.95 mV at code 128 (-3.72 mV at ss), so the
transfer was not monotonic and code 128 was not zero.

**Cause.** The units run at 0.3 uA/fin, in weak inversion (gm/ID 32 /V, gm/gds 57 at vgs=0.225:
design/tables/gmid_nmos_lvt_tt.csv), so drain current moves about 0.5 %/10 mV of drain voltage.
Bit 7's 40 uA through its switch left its source drain about 0.17 V lower than bit 0's, so its
128 units gave about 5 % less than 128 units.

**Fix.** A cascode on every unit group (gate nbias, about 0.12 V above nb), and a cascoded 16-fin
diode, so every unit sees the same drain voltage whatever the switch and the code.

**After.** Same scratch run: code 127 -2.11 mV, 128 -0.004 mV, 129 +2.11 mV at tt (ss -2.38 /
-0.003 / +2.38 mV), monotonic from -270 to +268 mV at tt.
