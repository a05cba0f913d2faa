# slicer: threshold gain moved 3x over the input common-mode range (tail too small)

**Seen.** `benches/blocks/slicer.py --corner tt` with the first tail (N0 nmos_slvt nfin=8), run
`build/dev/slicer/run1_tt.txt`: step near the middle `thr_step_cm050_mv_per_code = 2.04`, but
`thr_step_cm040_mv_per_code = 3.83` and `thr_step_cm060_mv_per_code = 1.19` - the threshold that
one code sets moved by 3.2x between 0.40 and 0.60 V of input common mode (the DAC's common mode
stays at 0.49 V). At ss and 0.50 V the gain was 0.69 (threshold 105 mV at code 192 for 152 mV at
the DAC), range only about +-210 mV.

**Cause.** The 8-fin tail (18.4 uA/fin at vgs=0.70 vds=0.10, design/tables/gmid_nmos_slvt_tt.csv)
gives less current than the 16 input fins want at vgs=0.5 (27 uA/fin, row vgs=0.500 vds=0.500),
so the tail node rises and the pairs run near weak inversion, where gm follows each pair's own
current: the pair with the higher common mode takes the tail, and the gain ratio follows
exp(dCM / n Ut).

**Fix.** N0 nfin=32 (590 uA against 430 uA), keeping the tail node low. Scratch sweep
`build/dev/slicer/scratch/tail.py tt` (code 192 threshold at 0.40 / 0.50 / 0.60 V): nfin=8
245 / 130 / 76 mV, nfin=16 206 / 134 / 95 mV, nfin=32 179 / 136 / 110 mV.

**After.** `build/dev/slicer/run2_tt.txt` (nfin=32): 2.81 / 2.13 / 1.72 mV a code at 0.40 / 0.50 /
0.60 V (ratio 1.63); still a gain error of about +-13 % over the CTLE's 0.45-0.55 V, which the
training's threshold search absorbs. The price: mismatch sigma 24.6 -> 31.1 mV (the latch pair
N5/N6 now moves the threshold by 14.6 mV per 10 mV), clk capacitance 0.72 -> 1.14 fF (clk low).
Open: a DAC common mode that tracks the CTLE's would remove the rest.
