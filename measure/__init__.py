"""Pulse measurements on ngspice transient records."""
