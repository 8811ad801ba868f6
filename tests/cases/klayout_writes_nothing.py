# Layout script that writes no GDS

print(f"nothing written to {out}")
