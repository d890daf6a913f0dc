"""jetboothtile: double-height SKY130 cells for radix-4 Booth arrays."""

__version__ = "0.1.0"
