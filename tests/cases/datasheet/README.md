# Sign-off run of the datasheet tests

A sign-off folder written for `tests/test_datasheet.py`, not by a generator: `report.json`, `spec/table.md` and
`spec/values.csv` in the formats that `signoff` writes, and `limits.toml` with a row of each kind.
The tests copy it and arrange `table.md` and `values.csv` under `spec/` themselves.
