# Test cases

Every file here is generated, none is hand-edited. `make_cases.py` writes the `edges_*.csv` edge sets and the `wave_*.txt` records of the edge tests, `make_tuning_cases.py` writes `wave_tune_*.txt` and `wave_kvco_*.txt`, `make_budget_cases.py` writes the `budget_*.csv` sweep tables of the harmonic-rejection budget, `make_ctrl_cases.py` writes the `ctrl_*` logs, reports and netlists of the order monitor's tests, and `make_model_cases.py` writes the `model_*.txt` sweeps, parameter files and pulse records of the model tests. Run any of them from this folder to rewrite its files.
