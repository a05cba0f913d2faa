"""The sizing sweeps (gm/ID and delay tables)."""
