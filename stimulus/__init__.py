"""The stimulus that the model and the benches share, below both: the transmitter's PRBS7 Gray PAM4
(tx_pam4) and the noisy lane's stated common-mode and supply noise (lane_noise). The model imports
nothing from benches/; the benches' SPICE parts stay in benches/parts/."""
