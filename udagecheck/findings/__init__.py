"""Derates, each transistor's share, the findings page, the derate scripts and the MSM cross-check"""
