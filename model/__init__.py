"""Klastep's real-number model: its runner (run.py) and its parameters (extract.py)."""
