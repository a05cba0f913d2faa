# budget: the supply terms are the noisy lane's stated supply, not what the lane measures

- Seen (recorded 2026-12-23): the budget's supply terms (model/budget.py [B3, B4]) are the noisy
  lane's stated supply (stimulus/lane_noise.py: its 32 tones and its 250 MHz ripple tone
  through the package R, L and the die's decoupling, the lane's own current left out) times the
  ring's measured df/dvdd, through the PLL.
- Open: they are not the vdd the noisy lane measures at its pin (bench lane's vdd_noise_rms_mv,
  which holds the lane's own current too): bench model cannot read bench lane's runs. The supply's
  effect on the clock buffers, the CTLE and the slicers is not in the budget, nor is the
  common-mode noise source's (its conversion to differential is not measured).
