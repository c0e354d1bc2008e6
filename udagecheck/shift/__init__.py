"""The two-component NBTI shift model: hole trapping (trapping.py) and interface states
(interface.py, exponents.py, arrhenius.py), stepped over a mission's cycles (cycles.py); the
general integrator (integrate.py) is the reference for the exact phases. All coefficients come
from the mission profile (law.from_profile); the code holds none."""
from .cycles import Shift, dc, mission
from .law import Law, from_profile

__all__ = ["Law", "Shift", "dc", "from_profile", "mission"]
