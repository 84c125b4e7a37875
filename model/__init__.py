# ==============================================================================
# __init__.py  Behavioural model of the pilot_bpf CCTAs
# ==============================================================================
"""Verilog-A CCTA, its parameter extraction and the stop-band predictor."""
