# settle twice

| Testbench | .tran | .options |
|---|---|---|
| settle | `.tran 0.1n {tend}` | `reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |
| settle | `.tran 0.1n {tend}` | `reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |
