# hold

###  Time steps

|  Testbench  |  .tran  |  .options  |
|:---|:---|:---|
| hold | `.tran 0.1n  {3*tcyc}` | `reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear` |
