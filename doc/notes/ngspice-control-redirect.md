# Comparison read as a redirect in .control

The static current benches printed "did not settle" although both outputs had settled. In a .control line, `>` and `<` redirect output to a file, so `let ok = level > 0.9*vdd` wrote a file and left the vector undefined. The benches now use `gt` and `lt`.
