"""Sign-off checks with the kit's own tools: Magic (DRC, extraction), netgen (LVS), abutment."""
