"""Composed blocks"""
