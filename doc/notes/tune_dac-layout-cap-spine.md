# tune_dac layout, capacitor over the spines

The two 20 um filter capacitors (XCd_iref and XCd_vcasc) stand right of the switch rows, inside the width of the unit array. In the first drawing with them there, the Metal4 spines were still spread over the whole block width, so the iref spine ran under XCd_iref, and the Metal5 landing of its top-plate strap fell on the Metal5 bottom plate. The match then failed with iref and vss shorted (`signoff run signoff/tune_dac.toml --only drc,lvs`, drc clean).

The spines are now spread only over the width left of the capacitor column, so every plate strap starts from a spine outside the capacitor and runs to its plate. The match passes, and the cell came to 107 um by 208 um against 131 um by 228 um with the capacitors right of the array. The spine region is now sized first, at 1.2 um a spine, and the capacitors stand right of it.
