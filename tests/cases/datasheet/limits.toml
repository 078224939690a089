# Test input of tests/test_datasheet.py: a small locked part, in the form of
# signoff/eggtwin.limits.toml (two rows and a reported area).
kind = "models"
kit = "sky130"

[[spec]]
name = "access_ns"
figure = "access.t_access_ns"
max = 20
unit = "ns"
about = "Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C"

[[spec]]
name = "read_1v0"
figure = "access.read_ok"
min = 1
unit = "pass"
about = "Coupling-mode read at 1.0 V, slow, 0 C"
stretch = true

[[spec]]
name = "cell_area"
figure = "eggtwin_bitcell.area_um2"
unit = "um2"
about = "7T bitcell area, from its layout"
stretch = true
