# The noisy lane's energy printed negative

**Seen:** bench lane's noisy lane printed noisy_energy_pj_per_bit -0.1127 in the clean-clone CI
run of 468c1cc (2026-12-23T01:43Z) and -0.1092 in that of 093711e, where the quiet lanes print
about +0.5 pJ/bit (no row reads the noisy lane's energy).

**Cause:** the bench's energy is -i(vdd) x vdd integrated over the data window, with the quiet
lane's supply written `Vdd vdd 0 {vdd}`: the lane's current leaves the source's + node, so i(vdd)
is negative. The noisy lane's supply (stimulus/lane_noise.py bench_lines) keeps the name Vdd
for a 0 V ammeter between the board's source and the package, written `Vdd vdd_src vdd_board 0`:
its + node toward the board, so the same current reads positive there and the energy negative.

**Fix:** the ammeter written `Vdd vdd_board vdd_src 0`, its + node toward the lane as in the
quiet lane's source (the circuit is unchanged: a 0 V source in series). The current it reads is
the board's, which equals the lane's over a window but for the charge of the die's decoupling,
the same at both ends of the window to within its ripple. tests/test_lane_noise.py holds the
ammeter's orientation. In the clean-clone CI run of 8d92ddd (2026-12-23T18:59Z) the noisy lane
printed noisy_energy_pj_per_bit +0.1128, beside the quiet lane's +0.1151 at ff.
