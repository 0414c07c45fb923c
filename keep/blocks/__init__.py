"""Circuits built from the primitives: the latch, the RC networks and the detector bit."""
