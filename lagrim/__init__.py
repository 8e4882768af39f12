"""LAGRIM measurement code"""
