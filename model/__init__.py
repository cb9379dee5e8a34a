"""Behavioural model of the REITH track-and-hold, fitted from block runs at the corner in use."""
