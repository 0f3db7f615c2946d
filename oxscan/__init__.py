"""Oxscan thick-oxide cell library"""
