"""Block benches of the loop model, one module a block."""
