"""The sign-off benches (each a script signoff runs) and the modules they share."""
