"""Measurements of the REITH benches, read from the waveforms that the decks write."""
