# tune_reg power grid on a small core

The first floorplan of tune_reg was sized from a core utilisation of 30%, which gave a core 29.8 um wide. The stock power grid of the platform then stopped the flow at its TopMetal1 straps with PDN-0185 ("Insufficient width (29.76 um) to add straps on layer TopMetal1"), because its straps start 13.6 um into the core and take 40 um of width (`python3 benches/flow.py`).

The floorplan is now given as a fixed die of 100 um by 100 um with a core of 65 um by 65 um (flow/tune_reg/config.mk). The platform's grid is kept unchanged, and the cells fill about 10% of the core.
