"""SALVE analog layout primitives for SKY130"""
