"""The library's reports: fresh against the kit, aged between grid points, stress"""
