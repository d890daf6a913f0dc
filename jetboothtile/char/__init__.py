"""Characterisation of the extracted cells"""
