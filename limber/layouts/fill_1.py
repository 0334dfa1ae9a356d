"""limber_fill_1: one site of rails and n-well, so that gaps in a row keep the well whole."""

from . import template

NAME = "limber_fill_1"
SITES = 1


def build():
    cell = template.frame(NAME, SITES, kind="fill")
    template.supply_labels(cell, 1)
    return cell
