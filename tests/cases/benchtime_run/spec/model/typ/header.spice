* typ
