"""Netlist writers"""
