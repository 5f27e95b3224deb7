# Test cases

Every data file and run folder here is generated and must not be edited by hand. The `compression_*` folders come from `make_compression_cases.py`, the models' parameter and contents files in `model/` from `make_model_cases.py`, the table logic's reset contents in `table/` from `make_table_cases.py`, and everything else from `make_cases.py`. Run the script again to rebuild its files after a change to it.
