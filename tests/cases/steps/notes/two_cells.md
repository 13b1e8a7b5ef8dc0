# settle with a cell short

| Testbench | .tran | .options |
|---|---|---|
| settle | `.tran 0.1n {tend}` |
