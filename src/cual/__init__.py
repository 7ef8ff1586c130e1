"""Cual: active inductor substitutes for SKY130, sized from equations and signed off after extraction."""

__version__ = "0.1.0"
