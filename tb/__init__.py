"""The logic's bench: cocotb on Icarus, rx_logic closed around the model's plant."""
