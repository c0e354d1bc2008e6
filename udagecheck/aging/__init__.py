"""Switch-level stress and the aged netlist"""
