| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lock point from the eye centre (transistors) | at most 7 | 8.5 | ps | ss | 1.25 | 8.5 | not met on the schematic |
| sampling point under a ramp (model) | at most 0.15 | 0.11 | UI | tt | 0.11 | 0.11 | met on the schematic |
| model against transistors on eye height, \|model - transistors\| / transistors | at most 20 | 3.5 | % | tt | 2.5 | 3.5 | met on the schematic |
| eye height with wire loads doubled (transistors) | at least 60 | 150.5 | mV | ss wirescale=2 | 150.5 | 150.5 | met on the schematic (stretch) |
| violations after routing | at most 0 |  | violations |  |  |  | not measured |
