| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: held output within 0.2% of its own final value 8.5 ns into the hold | at most 0.2 | 0.0001 | % | tt | 0.0001 | 0.0001 | met on the schematic |
| Closed-loop gain error, untrimmed | at most 6 | 3.5 | % | ff_cold | 2.8 | 3.5 | met on the schematic |
