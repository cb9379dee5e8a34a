"""Measurement code and, later, the behavioural model of REITH."""
