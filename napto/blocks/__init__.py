"""Block-specific benches and measurements (one module per block)."""
