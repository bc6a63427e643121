"""ILCM model, search, production trim and measurements."""
