"""Sizing of the dac8 current cell by the method of the thesis (chapter 2 and appendix A)."""
