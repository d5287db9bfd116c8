"""Behavioural model of the converter and the runs that give its parameters."""
