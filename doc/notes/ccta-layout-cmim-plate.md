# ccta layout, open top plate of the integrating capacitor

The top plate of every capacitor is led to its net on a TopMetal1 strap that ends 0.4 um inside the MIM edge. In the first drawing the 47.7 um XCint was left out of net z, and the match reported 48 nets against 47 with an unmatched cap_cmim top plate. The kit's cmim PCell draws the TopMetal1 plate 0.04 um outside the MIM for the 10 um capacitors, but 0.54 um inside it for the 47.7 um one, so the strap stopped short of the plate.

Each strap now ends 1 um inside the TopMetal1 plate that the PCell itself drew, read from the placed cell, and the match passes.
