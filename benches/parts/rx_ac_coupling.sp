* rx_ac_coupling: the bench's AC coupling at the receiver of shortreach_pam4_rx (a bench part,
* not a block of the IP): one series capacitor per side between the channel's far end and the
* receiver's pads (rx_term padp/padn).
* Topology: CACP inp-outp and CACN inn-outn, 100 nF each (a usual board coupling capacitor, the
*   value the CTLE block bench also assumed).
* Corner frequency: with the receiver's 50 ohm per side to its common-mode node, 1 / (2 pi 50 ohm
*   100 nF) = 31.8 kHz; with the transmitter's 50 ohm in the loop as well (100 ohm per side),
*   15.9 kHz, time constant tau = 10 us.
* Baseline wander: the cap's charge follows the running sum S of the levels. Per side the
*   Thevenin step is 100 mV a level unit, the loop 100 ohm; for tau >> the run the
*   differential shift at the pads is about 100 mV * UI * |S| / tau. The levels' mean is
*   3/127 a symbol (a PRBS7 period holds 32 each of -1, +1, +3 and 31 of -3), so S drifts:
*   for seed lane_default |S| <= 49 over 1270 symbols (ten periods) and <= 319 over 12700
*   (tx_pam4.running_sum_max; tests/test_tx_pam4.py holds the first). The shift is then
*   <= 100 mV * 125 ps * 49 / 10 us = 0.06 mV (0.4 mV over 12700 symbols), against the 40 mV
*   eye at the slicers: negligible. (A computed bound, not a simulated one.)
*   The operating point charges the caps to the transmitter-receiver common-mode difference
*   (V_CM 0.45 V at the transmitter), so the run starts with no wander transient.
* Ports: inp inn (in: channel far ends) outp outn (out: to rx_term padp padn).
* Sizes: no transistors, so no design/tables row applies; 100 nF is chosen above.
* Bench part (board capacitors) outside the die's corners: no rscale, cscale or cwire.
.subckt rx_ac_coupling inp inn outp outn
CACP inp outp 100n
CACN inn outn 100n
.ends rx_ac_coupling
