"""Measurements that turn the gisanode benches' ngspice output into sign-off figures."""
