"""The benches' parts: channel, transmitter, reference clock and noise sources."""
