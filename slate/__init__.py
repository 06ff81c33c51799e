"""slate-carrier glue: spec table, corners, PDK library, ngspice runs, measured results.

Python here is glue and measurement; ngspice is the simulator.
"""
