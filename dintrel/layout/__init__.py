"""Layout writers"""
