from .report import figures

__all__ = ["figures"]
