from .readers import InputError

__all__ = ["InputError"]
