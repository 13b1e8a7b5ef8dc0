# no rows

| Testbench | .tran | .options |
|---|---|---|

The table above holds no row.
