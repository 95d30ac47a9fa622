"""Minimax sizing of the ibahold OTA and boosted switch."""
