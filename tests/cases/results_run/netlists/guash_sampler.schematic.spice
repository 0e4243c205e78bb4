* Test input of tests/test_results_table.py: only this file's name matters (a cell simulated from its schematic).
