from coqline.blocks.tia import ctia  # noqa: F401
