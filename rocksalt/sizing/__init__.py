"""Device sweeps, sizing equations, the tanh-intercept kappa and the sizing report."""
