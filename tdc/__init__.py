"""Measurement code for the punctualtdc testbenches."""
