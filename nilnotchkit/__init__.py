"""nilnotchkit"""
