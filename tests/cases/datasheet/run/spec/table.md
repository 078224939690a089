| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Coupling-mode read access, clock edge to valid output, slow, 1.14 V, 0 C | at most 20 | 66.869 | ns | ss_cold vdd=1.0 | 18.077 | 66.869 | missed on the schematic |
| Coupling-mode read at 1.0 V, slow, 0 C | at least 1 | 1 | pass | ss_cold vdd=1.0 | 1 | 1 | met on the schematic (stretch) |
| Least data-line split at SAE (half the rail), coupling mode, drawn column, pair 7, both polarities | at least 100 | 971.19 | mV | ss_cold vdd=1.0 | 971.19 | 1040.8 | met on the schematic |
| 7T bitcell area, from its layout |  | 22.02 | um2 | tt | 22.02 | 22.02 | reported (stretch) |
| Real-number model's access time against the transistors, each corner | at most 15 | 3.5 | % | tt | 3.5 | 3.5 | met on the schematic |
