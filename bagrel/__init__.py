"""bagrel: sizing and layout generators for the flash4 sub-ADC in SKY130."""

__version__ = "0.1.0"
