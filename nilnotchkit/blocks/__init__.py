"""Blocks built from the design point"""
