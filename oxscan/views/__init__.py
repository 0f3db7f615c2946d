"""Views written from the layout and the Liberty"""
