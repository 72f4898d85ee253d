"""blunc: the product code that turns ngspice raw files and the drawn layout into figures.

raw      ngspice raw files (binary and ASCII, several plots a file) as numpy arrays
rf       S-parameters, the single-ended-to-differential mixed-mode two-port, mu, imbalance
noise    NF from a .noise analysis; review: each device group's share of it
band     a figure at one frequency, and its worst over a band
dft      gain at one tone from a transient
oplog    whether ngspice's operating point converged on its own
ratios   stage currents over the reference current, as the post steps take them
startup  start-up ratios and the bias lines' overshoot
routes   route resistances of the drawn core
post     python3 -m blunc.post BENCH: the figures a bench prints
"""
