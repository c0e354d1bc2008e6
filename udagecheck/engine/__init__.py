"""Characterisation engine: ngspice, the pool, the cache and the measurement procedures"""
