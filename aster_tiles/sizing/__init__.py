"""Slice sizing study"""
