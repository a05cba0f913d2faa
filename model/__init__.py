"""The shortreach_pam4_rx model: peak-distortion analysis on the front end's pulse (pulse.py), the
voltage and timing budget (budget.py), the phase-domain PLL and bang-bang CDR (cdr.py), the plant
the logic's bench closes around (plant.py), the benches' figures (report.py). Inputs: blocks.json,
docs/model-interface.md (blocks.py checks it)."""
