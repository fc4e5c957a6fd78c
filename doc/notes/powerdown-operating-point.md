# Powered-down bench without an operating point

The first powered-down bench held every cell (sample low). Each held cell is a floating node with only leakage paths, and the operating point failed by gmin stepping, source stepping and the transient fallback alike. The cells now track during that bench, which changes no avdd current, and the operating point converges.
