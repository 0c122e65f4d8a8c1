"""Cells built from parameter objects"""
