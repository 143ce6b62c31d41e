"""Behavioural model of the spreadclock loop: tuning, linear loop, calibration, time domain and figures."""
