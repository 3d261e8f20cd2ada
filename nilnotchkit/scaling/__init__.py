"""Scaling engine of the notch biquad"""
