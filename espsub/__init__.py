"""Measurements on espsub transient runs."""
