"""Command benches of cs_filter"""
