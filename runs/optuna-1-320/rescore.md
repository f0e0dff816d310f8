# Trials of optuna-1-320 evaluated again

Written by `python -m trodequad size --rescore runs/optuna-1-320 --top 10` on 2026-12-25: the feasible trials of least noise of trials.csv, in that order, each evaluated again at every corner by the current evaluator.

| trial | noise then | noise now | feasible now | rows missed now, by |
|---|---|---|---|---|
| 199 | 171.3 | 171.3 | no | following_low by 0.07903, grid_gm_low by 0.03363, grid_gm_high by 0.2341, loop bench not run |
| 262 | 171.3 | 171.3 | no | grid_gm_low by 0.07166, grid_gm_high by 0.6103, loop bench not run |
| 282 | 172.5 | 172.5 | yes | - |
| 281 | 173.2 | 173.2 | no | grid_gm_high by 0.0316, loop bench not run |
| 264 | 173.3 | 173.3 | no | following_low by 0.1675, grid_gm_high by 0.5813, loop bench not run |
| 1 | 173.5 | 173.5 | no | grid_gm_high by 0.2267, loop bench not run |
| 244 | 174.3 | 174.3 | yes | - |
| 290 | 174.9 | 174.9 | no | grid_gm_low by 0.1566, grid_gm_high by 0.2149, loop bench not run |
| 235 | 176.0 | 176.0 | yes | - |
| 225 | 176.1 | 176.1 | yes | - |
