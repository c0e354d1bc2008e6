"""Studies of the grid, the time step and the engine's speed"""
