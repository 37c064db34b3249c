"""scout-iref's error and noise model: the node equations (equations.py),
their parameters from simulations of the signed-off netlist (fit.py), and the
production trim of sampled dies through a model tester (dies.py)."""
