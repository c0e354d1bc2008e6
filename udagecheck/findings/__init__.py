"""Derates, the dominant pMOS, the findings page and the derate scripts"""
