| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 MHz clock cycles from enable until the code is final | at most 16 | 11 | cycles | ss_cold_reslow | 9 | 11 | met |
