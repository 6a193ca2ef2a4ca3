"""Measurements that turn the testbench data files into sign-off figures."""
