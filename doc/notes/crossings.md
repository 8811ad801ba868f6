# Crossings and mismatch runs

<!-- tables written by scripts/crossings.py table from runs/results, do not edit -->
<!-- end of tables -->
