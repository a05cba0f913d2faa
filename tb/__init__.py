"""The logic's bench: cocotb on Verilator (its four-state cases on Icarus), rx_logic closed around the model's plant."""
