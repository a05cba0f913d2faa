"""The generators of the docs' tables and plots."""
