"""Timed paths: the mapped design in OpenSTA against ngspice"""
