"""Bench scripts: decks written and run, waveforms turned into figures."""
