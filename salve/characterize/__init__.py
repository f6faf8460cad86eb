"""Characterisation benches"""
