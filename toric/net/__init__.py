# Nets and stage delay
