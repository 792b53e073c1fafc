"""Measurements on taisamp bench output."""
