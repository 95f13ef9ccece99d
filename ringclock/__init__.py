"""Measurement and characterisation code of the LatchTrim RingClock macro."""
