# Nets
