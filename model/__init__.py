# ==============================================================================
# __init__.py  Behavioural models of pilot_bpf
# ==============================================================================
"""Predictions of the biquad from the parameters of its CCTAs."""
