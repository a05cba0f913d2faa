"""The block characterisation scripts and their shared decks (common.py)."""
