"""Checks that judge the views the project writes."""
