"""Test settings loaded before any test module."""

# The package sets one BLAS thread when it is imported first; test modules
# load numpy before it, so the setting is made here.
import hisens  # noqa: F401
