"""Layout generators drawn with klayout.db and the kit's device generators."""
