.. generated from the power bench's figures of the CI run of this design (.ci/run on a clean clone, 2026-12-22)

============================ ===========
Part                         Power (uW)
============================ ===========
analog supply                115.0
vrefp, vrefn and vcm         7.30
logic, clock                 85.2
logic, sequential            130.8
logic, combinational         65.5
logic                        281.5
total                        403.8
============================ ===========
