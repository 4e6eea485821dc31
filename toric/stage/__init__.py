# Stage delay
