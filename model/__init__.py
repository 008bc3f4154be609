"""The channel's behavioural model: its block simulations, fits and comparison with the transistors."""
